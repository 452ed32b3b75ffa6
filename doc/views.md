# Views of the SKY130 pump

The SKY130 charge pump is one block, `chargepump`, with six ports (VDD, VSS, IBIAS, UP, DN, OUT).
Besides its schematic and layout it has two views for the people who place it and simulate a loop
around it: a LEF abstract for placement and routing, and a behavioural Verilog-A model for loop
simulations in lock and at phase errors near 1 ns, which would take hours on the transistors. The
model does not serve acquisition, where the phase errors are long.

| view | file | what it holds | made by |
|---|---|---|---|
| schematic | designs/sky130/chargepump.spice | the sized pump, 91 devices | `hoglet size` (`make`), held to the committed copy by signoff's [[rebuilt]] |
| layout | build/sky130/chargepump.gds | the drawn block, 100.19 x 57.19 um (doc/layout.md) | `hoglet layout` (`make`) |
| extracted netlist | build/signoff/chargepump_sky130/netlists/ | Magic's extraction with wiring capacitance, on which every row is read | `signoff run signoff/chargepump_sky130.toml` |
| LEF | designs/sky130/chargepump.lef | MACRO chargepump, CLASS BLOCK, 100.19 x 57.19 um; each port a PIN on its 0.4 x 1 um met4 rectangle at the top edge; obstructions over the whole block on li1 to met3, and on met4 below the pins' 1 um band | `hoglet layout` (hoglet/layout/lef.py), held to the committed copy by [[rebuilt]]; signoff's lef check passes |
| behavioural model | designs/sky130/chargepump.va, cards for tt, ss_cold, ff_cold and fs_hot in designs/sky130/model/, the subcircuit designs/sky130/chargepump_model.spice | the pump's currents, turn-on, edge charge, supply current and leakage (below) | `make` compiles it with OpenVAF into build/sky130/chargepump.osdi; `python -m hoglet.model_card` writes the cards |

## The behavioural model

The subcircuit `chargepump` of designs/sky130/chargepump_model.spice has the transistor pump's
ports and holds one instance of the compiled module `chargepump_va` with the model card
`chargepump_card`. A corner's card, designs/sky130/model/chargepump_CORNER.lib, defines that card,
so the same benches run on either pump. ngspice loads the compiled model with `osdi`, which signoff
writes into its start-up file from the configuration key `[spice] osdi`. The configuration
signoff/chargepump_sky130_model.toml runs the benches on the model, one corner's card a run:

    make model
    signoff sim signoff/chargepump_sky130_model.toml charge --corner ss_cold --schematic --samples 0 -D card=ss_cold

In a deck of your own, put `osdi build/sky130/chargepump.osdi` in the start-up file and include the
card and the subcircuit.

In the model, a side left on carries its DC current. UP or DN high (above half of VDD) turns its
side on, and its current follows the reference, sags linearly with V(OUT) about mid-window by the
side's output resistance, and falls off at its rail through a tanh compliance. The reference is
read as the current into IBIAS, which sees 68.7 kOhm to VSS (0.687 V at 10 uA, the extracted
block's operating point at tt), and every current scales with it.

A side's current does not reach OUT at once. After each rising edge it arrives as a ramp that starts
a delay td after the edge and reaches the full current a rise time tr later. The delay depends on
V(OUT) (it is given at vlo, mid-window and vhi and joined by a parabola), and a negative delay means
that part of the current passes at the edge itself. This ramp is the drawn block's dead zone: its
pre-charge windows stay open through the 2 ns lock pulse (doc/turn-on-study.md), so a 1 ns lead adds
only a share of iref x tphase. On top of the ramps each rising edge puts a charge on OUT over its
first nanosecond, half of what the two ramps leave of the lock cycle's net charge, again given at
the three levels. The supply draws a constant current from VDD to VSS besides the up side's own,
and with both sides off OUT sinks the leakage current.

| parameter | meaning | fitted to | tt |
|---|---|---|---|
| iup, idn | each side's current at mid-window | iout.iup_mid_ua, iout.idn_mid_ua | 9.9978, 10.0038 uA |
| rup, rdn | output resistance about mid-window | iout.rout_up_mohm, iout.rout_dn_mohm | 111.8, 63.1 MOhm |
| kup, kdn | tanh width of the compliance at VDD (up) and VSS (down) | iout.mismatch_max_pct and iout.ipump_dev_max_pct | 78.8, 88.6 mV |
| tdup_lo, _mid, _hi | the up ramp's delay at vlo, mid, vhi | charge.gup_lo_pct, gup_mid_pct, gup_hi_pct | 1.31, -0.58, -2.92 ns |
| trup | the up ramp's rise | charge_small.gs_u2_pct with charge.gup_mid_pct | 19.3 ns |
| tddn_lo, _mid, _hi, trdn | the down ramp's, as the up ramp's | charge.gdn_*_pct, charge_small.gs_d2_pct | -1.64, -0.55, 0.33 ns; 13.0 ns |
| qlo, qmid, qhi | the two edges' charge in lock at vlo, mid, vhi | charge.qnet_*_fc less the ramps and the leakage | 2.448, 0.787, -1.463 fC |
| idd | supply current | charge.idd_avg_ua less the up ramp | 23.50 uA |
| ileak_lo, _mid, _hi | OUT's current into the pump with both sides off | leak.il_lo_a, il_mid_a, il_hi_a (85 C) | -0.017, 0.049, 0.063 nA |

Each card's parameter lines name the figures they come from, and its first line names the run. The
fit (hoglet/model_card.py) inverts what the benches do. Each 1 ns step gives the ramp's mean over
the phase error (tphase) that follows the locked overlap, from tpulse + tedge to that plus 1 ns, and charge_small's 0.2 ns step at
mid-window gives its slope there, so the rise is fitted at mid-window and the delays at each
level. The knees are chosen so that the largest mismatch and deviation over the iout bench's 111
points come out as the bench printed them. The cards of this commit were fitted to the sign-off
run of b2eb8bb (with the iout bench's DC points), whose block is the one committed here:

    make model-cards SOURCE="signoff run signoff/chargepump_sky130.toml on b2eb8bb"

This reads build/signoff/chargepump_sky130/spec of the last `signoff run`. When the block changes,
`make check-model` fails until the cards are written again from a sign-off run of the new block,
and MODEL_CORNERS follows the worst corners of that run.

## The model against the transistors

`make check-model` (CI, after the sign-off run) runs the iout and charge benches on the model at
tt and at the worst corner of each of the rows pump_current_up (ss_cold), pump_current_down
(ff_cold), mismatch_window (ss_cold), net_charge (fs_hot) and phase_gain (ss_cold), and holds each
figure to what the same run of the sign-off printed for the extracted block. It does not simulate
the transistors again. A missing or unreadable run fails the check.

| figures | tolerance |
|---|---|
| iup_mid_ua, idn_mid_ua, idd_avg_ua | 1 % of the transistors' figure |
| mismatch_mid_pct, mismatch_max_pct | 0.1 percentage points |
| qnet_lo_fc, qnet_mid_fc, qnet_hi_fc, qnet_max_fc | 0.3 fC |
| gup_lo/mid/hi_pct, gdn_lo/mid/hi_pct, qgain_err_max_pct (phase gain) | 2 percentage points |

Transistors against model, from the sign-off run of b2eb8bb and `make check-model` on this
commit's cards (hoglet/model_check.py prints the same table row by row). Every figure is within its
tolerance.

| figure | tt | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|
| iout.iup_mid_ua | 9.9978 / 9.9978 | 9.9912 / 9.9912 | 9.9937 / 9.9937 | 10.0013 / 10.0013 |
| iout.idn_mid_ua | 10.0037 / 10.0037 | 10.0037 / 10.0037 | 10.0052 / 10.0052 | 10.0034 / 10.0034 |
| iout.mismatch_mid_pct | -0.059 / -0.059 | -0.125 / -0.125 | -0.115 / -0.115 | -0.021 / -0.021 |
| iout.mismatch_max_pct | 0.223 / 0.223 | 0.336 / 0.336 | 0.314 / 0.314 | 0.214 / 0.220 |
| charge.qnet_lo_fc | -1.739 / -1.732 | -1.305 / -1.293 | -1.504 / -1.501 | -2.148 / -2.141 |
| charge.qnet_mid_fc | -0.041 / -0.040 | 0.091 / 0.091 | 0.005 / 0.007 | -0.869 / -0.869 |
| charge.qnet_hi_fc | 1.621 / 1.616 | 1.163 / 1.158 | 1.433 / 1.418 | 0.210 / 0.206 |
| charge.qnet_max_fc | 1.739 / 1.732 | 1.305 / 1.293 | 1.504 / 1.501 | 2.148 / 2.141 |
| charge.gup_lo_pct | 93.31 / 93.45 | 96.34 / 96.53 | 91.20 / 91.16 | 90.93 / 91.17 |
| charge.gup_mid_pct | 83.55 / 83.59 | 88.21 / 88.25 | 79.83 / 80.13 | 80.13 / 80.24 |
| charge.gup_hi_pct | 71.48 / 71.41 | 80.69 / 80.60 | 67.76 / 67.88 | 71.49 / 71.46 |
| charge.gdn_lo_pct | 67.34 / 66.97 | 74.22 / 74.09 | 58.67 / 58.81 | 67.33 / 67.22 |
| charge.gdn_mid_pct | 75.72 / 75.61 | 81.87 / 81.83 | 68.90 / 68.88 | 75.11 / 75.07 |
| charge.gdn_hi_pct | 82.48 / 82.72 | 87.58 / 87.62 | 76.93 / 76.91 | 81.86 / 81.89 |
| charge.qgain_err_max_pct | 93.31 / 93.45 | 96.34 / 96.53 | 91.20 / 91.16 | 90.93 / 91.17 |
| charge.idd_avg_ua | 23.512 / 23.512 | 23.202 / 23.202 | 23.518 / 23.518 | 24.336 / 24.336 |

The largest errors are 0.006 points of mismatch (fs_hot), 0.014 fC of net charge (ff_cold, vhi)
and 0.37 points of phase gain (tt, gdn_lo). sf_hot, the worst corner of the leakage and
charge_settled rows, has no card.

The same cards on the benches the check does not hold (`signoff sim` of the model configuration,
transistors / model):

| figure | tt | ss_cold | ff_cold | fs_hot |
|---|---|---|---|---|
| charge_small.gs_u1_pct | 87.2 / 86.7 | 90.9 / 90.6 | 93.6 / 98.9 | 84.4 / 84.4 |
| charge_small.gs_d1_pct | 78.9 / 79.7 | 82.9 / 83.7 | 84.2 / 82.0 | 76.6 / 76.8 |
| charge_small.gs_u2_pct | 85.6 / 83.3 | 89.7 / 88.4 | 91.4 / 93.5 | 83.2 / 81.0 |
| charge_small.gs_d2_pct | 78.8 / 77.9 | 83.2 / 82.1 | 83.2 / 80.1 | 76.0 / 74.4 |
| leak.ileak_max_na (85 C) | 0.0625 / 0.0641 | 0.0631 / 0.0651 | 0.0615 / 0.0627 | 0.0619 / 0.0631 |
| leak.ileak_mid_na (85 C) | 0.0490 / 0.0490 | 0.0505 / 0.0505 | 0.0473 / 0.0473 | 0.0476 / 0.0476 |
| powerup.istart_min_ua | 9.998 / 9.998 | 9.991 / 9.991 | 9.994 / 9.994 | 10.001 / 10.001 |
| charge.qdrift_max_fc | 0.091 / 999 | 0.037 / 0.0001 | 0.039 / 0.003 | 0.048 / 999 |

The small steps are 0.01 to 0.04 fC, where the simulator's step moves a charge by a few
thousandths of a fC, so the model reads the 0.2 ns steps it was fitted to within 1 to 3 points
only. The drift row reads nothing of the model, which has no settling (below).

### Time per run

One run of each bench, one thread, CPU seconds (user and system) on the decks as signoff wrote them,
run in ngspice 45 alone with signoff's start-up file in a scratch folder (not kept), against the
analysis time that CI's sign-off log printed for the transistors:

| bench | transistors, ngspice alone | transistors, CI's log | model, ngspice alone | model, through `signoff sim` |
|---|---|---|---|---|
| iout | 1.9 to 2.4 s | not printed | 0.22 to 0.26 s | 2.0 to 2.2 s |
| charge | 71 to 85 s | 204 to 250 s | 0.25 to 0.40 s | 1.9 to 2.3 s |

The model's runs are mostly the reading of the kit's device models, which signoff's header includes
in every deck: the charge bench's analysis takes 0.03 to 0.06 s on the model. `make check-model`
took 17 CPU-s for its eight runs (0.3 CPU-minutes of CI's 90), and `make` spends 0.5 s compiling the
model.

## Where the model departs from the transistors

- It is fitted to the figures it is held to, so the check holds the fit and the simulator, not a
  prediction. charge_small's 0.1 ns steps, the leakage inside the window and the start-up are not
  fitted, and the table above gives them.
- The benches see only the difference of the two sides' charges in lock, so each edge carries half
  of it. A side alone (the turn_on bench of `make study`) is not modelled.
- The rise is read at mid-window from steps of 0.03 to 0.3 fC and spreads from 2.8 ns (ff_cold, down
  side) to 45 ns (fs_hot, down side) over the cards. In a pulse longer than a few ns the model
  fails. At leads of 5 ns and more it gives much less charge than the transistors, whose current
  also overshoots its DC value early in a long pulse. Between the window's ends the delays, edge
  charge and leakage follow a parabola through their three levels, and outside the window they keep
  the values at its ends.
- The lock charge has no memory. The transistors settle over about eight cycles (charge_settled,
  0.04 to 0.14 fC still to come), while the model gives its lock charge from the first cycle, with
  cycle-to-cycle changes of up to 0.012 fC from the simulator's step.
- The leakage is the 85 C figure at every temperature, and includes, inside the window, the 9 pA
  that the leak bench's ramp draws into OUT's capacitance. The model has no capacitance at OUT
  (9 fF) or at its inputs, and UP and DN draw no current.
- There is no mismatch, noise or start-up state. Each card is the nominal pump at its corner, and
  the currents follow IBIAS linearly, which no bench checks away from 10 uA.
- The output resistance is linear about mid-window with a knee at each rail, but the transistors'
  currents also bend inside the window, so mismatch_max at fs_hot reads 0.220 % against 0.214 %.
