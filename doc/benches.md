# Benches

Plain ngspice decks in benches/, run by signoff with the corner's models, parameters (vlo, vhi,
iref, fref, tphase, tedge) and the design's tpulse (designs/KIT/pump.param). Each prints its figures
as `name = value`. tests/test_benches.py runs each on an ideal pump (tests/cases/) whose figures are
known by hand.

| bench | method | figures |
|---|---|---|
| iout | one pump, OUT held by a source ramped from vlo to vhi in 1.1 ms and read on a 10 us grid (111 points) for the window's figures, then at three DC points (the grid's points 50, 55 and 60) for the mid-window currents and the output resistance; run once with UP on and once with DN on (alterparam, reset) | iup_mid_ua, idn_mid_ua, mismatch_mid_pct, mismatch_max_pct, ipump_dev_max_pct, rout_up_mohm, rout_dn_mohm |
| charge | three pumps, OUT held at vlo, mid, vhi, through twelve cycles: eight locked from rest, UP leading by tphase, locked, DN leading, locked; charge by an integrator, step at most 1 ns between the edges, reltol 1e-5, KLU | qnet_lo_fc, qnet_mid_fc, qnet_hi_fc, qnet_max_fc, qgain_err_max_pct, idd_avg_ua, qdrift_lo/mid/hi/max_fc |
| charge_small | one pump at mid through twelve cycles: four locked, then UP and DN leading by 0.1 and by 0.2 ns, each followed by a locked cycle; as charge | qgain_small_err_max_pct (row phase_gain_small, the project's own) |
| leak | UP = DN = 0, OUT ramped as in iout, at 85 C by the row's `at` | ileak_max_na, ileak_mid_na |
| powerup | one pump, VDD ramped from 0 in 1 us and then in 1 ms (alterparam, reset), a reference that cannot pull IBIAS above VDD; UP and then DN on at mid-window after the ramp; gear integration | iup_fast_ua, idn_fast_ua, iup_slow_ua, idn_slow_ua, istart_min_ua (rows startup and startup_mismatch, the project's own) |
| turn_on | the turn-on study's deck, outside sign-off (`make study`): each side alone for tpulse at vlo, mid, vhi, and for 20 ns at mid | q_up_*_fc, q_dn_*_fc, t90_up_ns, t90_dn_ns, the bias nodes' kicks, A's and B's gap, the reservoirs' droop, the sources' swing, VBUF's offset |

## The iout bench

The up and down currents come from the same pump, as in silicon: the deck runs the ramp twice,
UP on and then DN on, with `alterparam` and `reset` between the runs, and linearizes both onto the
same 10 us grid so that point k is the same V(OUT) in each. A Monte Carlo sample keeps its
mismatch across the reset (the same up current to ten digits in both runs of one ff_cold sample,
and a different one with another seed). mismatch_max_pct is the largest pointwise
abs(abs(Iup) - abs(Idn)) / mean over the 111 points and the DC point at mid-window (below).

An earlier form took Iup from one pump instance and Idn from another, so each Monte Carlo sample
carried a second pump's input mirror. Both forms on the nominal pump at tt (`signoff sim
signoff/chargepump_sky130.toml iout --corner tt --schematic`, on ba7f1b5 and on the working tree
above it):

| figure | two pumps | one pump |
|---|---|---|
| iup_mid_ua | 9.99162 | 9.99161 |
| idn_mid_ua | 10.0034 | 10.0034 |
| mismatch_mid_pct | -0.118314 | -0.118351 |
| mismatch_max_pct | 0.461636 | 0.461447 |
| ipump_dev_max_pct | 0.274617 | 0.274935 |
| rout_up_mohm | 30.0096 | 29.9999 |
| rout_dn_mohm | 68.8561 | 68.8579 |
| mismatch_sigma, 30 samples at tt | 1.2302 % | 0.9373 % |

Every nominal figure agrees within 0.0004 percentage points or 0.03 %. The sigma reads one pump;
30 samples carry about 13 % sampling error, so the fall from 1.23 % to 0.94 % is the removed
second mirror plus chance. A DC sweep of the same netlist gave iup_mid_ua 9.951354 against
9.95134 from a ramp (an earlier pump). At reltol 1e-5 and 1e-6 the iout figures moved by under
0.0003 percentage points and 0.1 % from the default tolerance, so iout keeps the defaults.

## DC points of the iout bench

The ramp reads the pump's current less the current into OUT's capacitance, C dV/dt. On the
committed 10 uA pump that capacitance is 13 fF at mid-window with UP on (an AC run at 10 Hz), but
on the 1 uA pump of the narrow window (grid_1u_narrow on SKY130, UP on) the same run gives 175 fF
at 0.73 V, 144 fF at mid-window and 15 fF at 1.09 V. At the ramp's 0.36 V/ms on that window the
ramp read below a DC sweep by C dV/dt within 2 % at each point (62 pA at 0.73 V, 53 pA at
mid-window, 5 pA at 1.09 V). A constant capacitance would cancel in the difference that gives the
output resistance, but this one falls by about 1 pF/V at mid-window. Between the reading points 50
and 60 its current changed by 12.8 pA, against 9.0 pA of the pump's own, so the up side read 9445
Mohm where DC gives 4048. With both sides off the capacitance is 4 fF, so the leak bench is not
affected.

The bench now runs `dc vout` over the grid's points 50, 55 and 60 after each ramp (mid-window and
5/110 of the window either side: 50 mV on SKY130's specification window, 18 mV on the narrow one)
and reads iup_mid_ua, idn_mid_ua, mismatch_mid_pct and both output resistances there. The ramp
still gives mismatch_max_pct and ipump_dev_max_pct, whose error is at most C dV/dt over the
current (0.007 % at 1 uA); mismatch_max_pct takes the DC point's mismatch at mid-window as well, so
it cannot read below abs(mismatch_mid_pct). Two cheaper fixes were tried on the 1 uA pump and
dropped. A ramp ten times slower, as scaling it with iref would give, still read 4726 Mohm (17 %
high), and holding OUT for 50 us at each reading point after the ramp did not settle (47 Mohm).

Output resistance up / down in Mohm, SKY130 at tt:

| pump | earlier bench (ramp) | this bench (DC points) | DC sweep, mid-window +/- 50 mV | ramp 100 times slower |
|---|---|---|---|---|
| 1 uA, narrow window | 9445 / 1946 | 4048 / 1514 | 4044 / 1512 | 4107 / 1517 |
| 1 uA, wide window | 1255 / 3954 | 2422 / 1513 | 2422 / 1513 | 2499 / 1523 |
| 10 uA, narrow window | 81.32 / 63.82 | 81.31 / 63.70 | 81.25 / 63.64 | |
| 50 uA, narrow window | 19.17 / 10.53 | 19.17 / 10.53 | 19.15 / 10.52 | |

The bench agrees with the DC sweep within 0.1 % at every current. On the wide window it reads the
same two points as the sweep; on the narrow one it reads 18 mV either side of mid-window where the
sweep reads 50 mV. The mid-window currents moved by under 0.01 % (iup_mid_ua 0.99984 to 0.99990 at
1 uA on the narrow window). On SG13G2 the ramp read low instead: 767 Mohm up at 1 uA on the narrow
window, where the bench now reads 1025 and a DC sweep 1003.

Runs: `hoglet size tests/cases/grid_1u_narrow.toml --kit sky130 --out build/g1`, and likewise the
other points, each run at tt in the deck that hoglet/prediction.py's iout_deck writes, with ngspice
45 in a folder of its own (not kept). The earlier bench is benches/iout.sp of 332f880, and the slow
ramp is that deck with every time multiplied by 100. The DC sweep is the bench's circuit with `dc
vout` from mid-window - 50 mV to + 50 mV in 10 mV steps, UP on and then DN on. The AC runs are that
circuit at 10 Hz, one a voltage.

Most of the added time is gmin stepping, which the DC points need at each point at most corners
and on most samples (685 steppings in the 96 extracted runs below, against 168 for the ramps alone).
CPU time of iout, one ngspice thread a run:

| run | earlier bench, CPU-s | this bench, CPU-s |
|---|---|---|
| one run, extracted SKY130 block, tt | 1.53 | 1.89 |
| one run, SKY130 schematic, tt | 0.73 | 1.01 |
| one run, 1 uA narrow-window pump, schematic, tt | 0.67 | 0.82 |
| the sign-off's 96 runs (6 corners, 90 samples), extracted SKY130 block | 215 | 329 |
| the same 96 runs on SG13G2's schematic | 123 | 167 |

Runs: the decks that `signoff sim signoff/chargepump_sky130.toml iout` wrote (with `--corner tt`,
`--schematic`, and for SG13G2 `signoff sim signoff/chargepump_sg13g2.toml iout --schematic`), each
rerun by hand with the earlier bench's body swapped in, on a shared machine. Single runs are the
median of 15 runs taken in turn, the 96 runs were taken two at a time.

## The powerup bench

The pump must start from a dead supply with a real reference. The reference is a current source
whose output falls to nothing as IBIAS reaches VDD, iref x (1 - exp(-(VDD - V(IBIAS)) / 50 mV)),
as a PMOS mirror's would: it cannot drive IBIAS to 48.8 V as the ideal source of the other benches
did when a Monte Carlo sample's bias rested dead. VDD rises from 0 in 1 us and, in a second run of
the same pump, in 1 ms. Both sides stay off through the ramp, then UP is on from 1.05 to 1.08 ms and
DN from 1.08 to 1.11 ms with OUT held at mid-window, and each current is read 20 us after its edge.
The least of the four currents is held to 9 uA at every corner (row startup) and on 30 mismatch
samples at tt, ss_cold and ff_cold (row startup_mismatch).

The reference's V is floored at zero smoothly, (V + sqrt(V^2 + (1 mV)^2)) / 2: with a hard max()
two of 90 SG13G2 samples at ss_cold stopped with too small a time step at IBIAS during the slow
ramp, and with the smooth floor both ran (10.18 and 9.98 uA). A third stopped early in the fast
ramp with IBIAS floating (every device on it off, the reference at no compliance); rshunt, 1 Tohm
from every node, let it run (10.04 uA) and adds 1 pA a volt. In issue 12's CI runs other ss_cold
samples stopped 0.33 ms into the slow ramp at IBIAS (seed 24; with rshunt at 100 Gohm seeds 1, 9
and 12 in its place). With 1 pF on the reference line, as a mirror's output line would carry, all
four ran at either rshunt (10.128, 9.989, 10.006 and 10.049 uA, by hand in copies of their run
folders), but an ss_cold and an ff_cold sample stopped in their place; 10 pF alone left one
ss_cold sample stopped. With 1 pF and the step at most 5 us (10 us before) all 90 SG13G2 samples
of the startup_mismatch row ran (`signoff sim signoff/chargepump_sg13g2.toml powerup --corner C
--schematic` at tt, ss_cold and ff_cold), and the deck keeps rshunt at 1 Tohm.

The deck integrates with gear: with trap at a 10 us step the currents read after an edge rang by
up to 20 % (7.60 uA against 9.90 uA for one ff_cold sample), while gear gives the DC operating
point's figures at a 10 us and a 0.1 us step alike (9.7683 and 9.9042 uA, as the iout bench reads
the same sample). A run takes about 1 CPU-s.

| pump | powerup at tt | startup over the corners | startup_mismatch, 90 samples |
|---|---|---|---|
| ba7f1b5 (MBPS on VBP) | 2.6e-6 uA: the bias never starts | 1.2e-5 uA at best | 2.5e-11 to 2.9e-6 uA |
| MBPS on VBPC | 9.9915 uA | 9.972 to 9.999 uA | 9.726 to 10.111 uA |

Runs: `signoff sim signoff/chargepump_sky130.toml powerup iout --schematic`, on ba7f1b5's netlist
with this bench, and on the netlist of the start-up issue's commit. With `--seed 20261220` the new
netlist gave startup_mismatch 9.627 to 10.067 uA and mismatch_sigma 1.155 to 1.343 %, with no
dead sample (the old one gave 36.5 % at ff_cold).

## Tolerances of the charge benches

Net charge is a difference of two charges of about 20 fC each, read to 0.1 fC, so the Newton
tolerance matters: at the default reltol 1e-3 an error of 10 nA in a 10 uA current lasts the
cycle. The charge and charge_small decks, as signoff writes them for the committed pump, were run
with their `.options` changed and nothing else, on ngspice 45 with signoff's start-up file (/tmp, one folder and one thread a run), at tt
and ss_cold (trap is ngspice's default method):

| figure | corner | trap, 1e-3 | trap, 1e-4 | trap, 1e-5 | trap, 1e-6 | gear, 1e-3 | gear, 1e-5 | gear, 1e-6 |
|---|---|---|---|---|---|---|---|---|
| qnet_lo_fc | tt | -2.7051 | -2.6533 | -2.6366 | -2.6363 | -2.8871 | -2.6481 | -2.6385 |
| qnet_mid_fc | tt | -2.4415 | -2.6067 | -2.5980 | -2.5970 | -2.8873 | -2.6167 | -2.6006 |
| qnet_hi_fc | tt | -2.3842 | -2.3267 | -2.3213 | -2.3202 | -2.6187 | -2.3391 | -2.3232 |
| qdn_mid_fc | tt | -2.4440 | -2.6119 | -2.6210 | -2.6189 | -2.7645 | -2.6325 | -2.6212 |
| gdn_hi_pct | tt | 54.171 | 54.831 | 53.206 | 53.204 | 53.132 | 53.136 | 53.191 |
| qgain_err_max_pct | tt | 89.604 | 89.474 | 89.556 | 89.545 | 89.893 | 89.592 | 89.554 |
| largest cycle-to-cycle change of a lock pump, fC | tt | 0.053 | 0.065 | 0.0046 | 0.0023 | 0.0042 | 0.0036 | 0.0026 |
| qdrift_max_fc | tt | 0.0090 | 999 | 0.0018 | 0.0005 | 0.0042 | 0.0006 | 0.0001 |
| qnet_hi_fc | ss_cold | 0.1431 | 0.1198 | 0.1177 | 0.1177 | -0.0218 | 0.1148 | 0.1168 |
| qdn_mid_fc | ss_cold | -0.0789 | -0.0933 | -0.0930 | -0.0901 | -0.1675 | -0.0932 | -0.0909 |
| gdn_hi_pct | ss_cold | 92.132 | 93.133 | 92.781 | 92.788 | 92.246 | 92.728 | 92.781 |
| largest cycle-to-cycle change of a lock pump, fC | ss_cold | 0.0023 | 0.0182 | 0.0008 | 0.0006 | 0.0103 | 0.0006 | 0.0004 |
| qdrift_max_fc | ss_cold | 0.0023 | 999 | 0.0003 | 0.0006 | 0.0029 | 0.0005 | 0.0001 |
| gs_d1_pct (charge_small) | tt | 81.959 | 59.955 | 60.187 | 59.681 | 63.124 | 60.051 | 59.617 |
| gs_d1_pct (charge_small) | ss_cold | 107.241 | 98.021 | 98.275 | 98.347 | 101.202 | 98.547 | 98.393 |
| CPU s, charge | tt | 187 | 207 | 267 | 339 | 258 | 297 | 392 |
| CPU s, charge_small | ss_cold | 68 | 71 | 75 | 103 | 61 | 78 | 113 |

The benches run at reltol 1e-5 with trap. Against 1e-6 every charge moved by under 0.004 fC, every
percentage of the charge bench by under 0.08 points, each small step by under 0.51 points (0.005 fC),
and every cycle-to-cycle change by under 0.003 fC, so the drift row
reads the pump: its largest change in the last cycles was 0.0046 fC at tt and 0.0008 fC at
ss_cold, against 0.065 fC at 1e-4, where the row read 999 by chance. At 1e-5 trap and gear agree
within 0.02 fC and 0.1 points, so the method stays trap. At the default tolerance they differed
by 0.45 fC and 19 points, which is the ringing that an earlier probe saw. The cost is 1.4 times
the CPU time of the default: about 270 s a corner for charge and 75 s for charge_small on the
committed schematic. The decks keep all eleven (five) pumps together: splitting them was not
needed to meet the bar.

Runs: the decks of `signoff run signoff/chargepump_sky130.toml` on ba7f1b5 (build/signoff/.../spec/
charge/tt and ss_cold), with the `.options` line added before `.tran`, run by hand with ngspice in
a folder each; the folders were not kept.

## Solver and cycle count of the charge benches

With SG13G2's schematic under sign-off the charge benches cost about 8 CPU-minutes a corner a kit,
which does not fit CI's 90 CPU-minutes on two cores. Two changes, each shown on the SKY130
schematic of attempt 3 at tt (decks as signoff writes them, run by hand):

| run | qnet lo / mid / hi, fC | phase gain, % | drift, fC | CPU s |
|---|---|---|---|---|
| five cycles, sparse solver | 0.7928 / 1.0884 / 1.4375 | 5.654 | 0.0038 | 435 |
| five cycles, KLU | 0.7955 / 1.0910 / 1.4244 | 5.639 | 0.0037 | 271 |
| SG13G2 schematic at tt, sparse against KLU | -0.1719 / 0.9855 / 2.4839 against -0.1731 / 0.9862 / 2.4837 | 22.486 / 22.488 | 0.0665 / 0.0707 | 484 / 374 |

KLU moves no figure by more than 0.015 fC or 0.015 points on SKY130, and by 0.004 fC on SG13G2.
The lock pump at mid gave 2.98, 1.49, 1.14, 1.10 and 1.09 fC in its five cycles from rest, so the
benches now run four cycles: the fourth is within 0.01 fC of the fifth, and the drift reads cycles
two to four. A step of 1 ns outside the edges was tried and dropped: with tmax 1 ns net charge at
vhi moved by 1.9 fC, and with extra breakpoints every 100 ps around each edge it cost as much as
the 100 ps step. The compact block's extraction later asked for eight locked cycles (below).

## Settling after the start-up (design review D3)

On the compact block's extraction the settling estimate read cycles 2 to 4 and printed 0.72 fC at
ff_cold and 0.77 fC at ss_cold, both at vlo. A 32-cycle run of the lock pump at vlo on the same
extracted netlist (the charge deck as signoff wrote it for the two corners, UP and DN as pulse
sources, the mid and hi pumps left out; by hand in a scratch folder, not kept) shows the drift
that is still to come after each cycle, against the estimate from the three cycles before it:

| corner | read at cycle | net charge, fC | estimated drift to come, fC | drift to come in the 32-cycle run, fC |
|---|---|---|---|---|
| ff_cold | 4 | -1.385 | 0.536 | 0.178 |
| ff_cold | 8 | -1.517 | 0.040 | 0.046 |
| ff_cold | 12 | -1.549 | 0.012 | 0.014 |
| ss_cold | 4 | -1.173 | 0.440 | 0.169 |
| ss_cold | 8 | -1.294 | 0.046 | 0.048 |
| ss_cold | 12 | -1.326 | 0.050 | 0.017 |

The lock charge settles with two time constants: its changes fall by 0.85 a cycle over cycles 2 to
4 and by about 0.65 later, so the ratio of the first changes overestimates the tail three times
over; the drift still to come after cycle 4 (0.17 to 0.18 fC) was over the row's 0.1 fC all the
same. From cycle 8 the estimate and the long run agree within 0.01 fC. The bench now runs eight
locked cycles before the phase steps and reads net charge, drift and supply current there: twelve
cycles in all, half as long again as before.

## Method notes

- DC sweeps of this pump needed gmin stepping at every point (about 0.4 s a point, 80 s a sweep),
  so iout and leak sweep OUT by a slow ramp in a transient instead, and iout reads its mid-window
  figures at three DC points (above). With both sides off OUT's capacitance is about 10 fF at
  mid-window on the committed pump and 4 fF on the 1 uA one (AC runs at 10 Hz), which takes about
  10 pA at 1 V/ms and reads as leakage on the leak bench (about 1 % of its 1 nA limit, reading
  high).
- A `par()` expression in a `.meas` adds a behavioural source to the circuit, which broke DC
  convergence; the benches measure raw vectors and compute figures with `param=` lines, or in the
  iout deck with vector arithmetic in its `.control` block (which holds the analyses, so the deck
  has no `.tran` line of its own).

## Rules carried from the second review of the plan

| part | rule | case | state |
|---|---|---|---|
| charge_small | phase errors of +-0.1 and +-0.2 ns at mid; each step, less the locked net charge, within 20 % of iref x error | 1 | built, row phase_gain_small |
| charge | settling: from the locked cycles 6 to 8, d1 = q7 - q6, d2 = q8 - q7, r = d2 / d1; the drift to come, d2 r / (1 - r) for abs(r) < 1, under 0.1 fC; both changes under 0.005 fC count as settled; otherwise 999 fC (not settled in the fixed count) | 3 | built, row charge_settled |
| sizing | tpulse so that abs(qnet) + 3 sigma iref tpulse <= 3 fC at the predicted qnet and sigma | 2 | built (sizing.json tpulse_rule), unmet |
| charge, Monte Carlo | a fixed-seed Monte Carlo of the charge bench confirms the sizing rule | 2 | not built |

## Time step of the charge benches (design review B3)

| run | 10 ps | 100 ps (tedge) | difference |
|---|---|---|---|
| attempt 1: UP alone for 60 ns at mid-window, fifth cycle, charge into OUT | 330.93 fC | 329.81 fC | 1.12 fC |
| attempt 1: locked at mid-window, tpulse 1.5 ns, fifth cycle | -0.012 fC | 0.015 fC | 0.027 fC |
| attempt 2: UP alone for 60 ns at mid-window | 436.76 fC | 436.64 fC | 0.12 fC |
| attempt 2: locked at mid-window, tpulse 1.5 ns | -2.622 fC | -2.710 fC | 0.089 fC |
| attempt 3, reltol 1e-5: UP alone for 60 ns at mid-window | 608.973 fC | 608.986 fC | 0.013 fC |
| attempt 3, reltol 1e-5: locked at mid-window, tpulse 2 ns | 1.0936 fC | 1.0982 fC | 0.0046 fC |

Runs: `make study` (benches/charge_step.sp at `.tran` maximum step 10 ps and 100 ps), tt, 27 C, on
designs/sky130/chargepump.spice of each attempt (doc/turn-on-study.md); attempts 1 and 2 at the
default tolerances, attempt 3 at the benches' reltol 1e-5.
The plan's bar is 0.2 fC. Attempt 1's pump missed it by 1.1 fC where it conducted for 60 ns with
its slow, large transients. Attempts 2 and 3 are within it at both points.

## Short forms of the charge benches for the extracted block (issue 12)

Magic's extraction of the SKY130 block has 305 transistors where the schematic has 91 instances
(each finger and each dummy is its own device). With the earlier decks one extracted charge run
took about 1,360 CPU-s a corner and charge_small 329 CPU-s (tt, Magic's C extraction), which left
no room in CI's 90 CPU-minutes. The two charge benches were shortened to simulate fewer
pump-cycles:

- charge runs one pump a level through a sequence (four locked cycles, eight since the compact
  block, UP leading, locked, DN leading, locked) in place of eleven pumps, and charge_small one pump through twelve cycles in
  place of five pumps. Each step is taken against the mean of the locked cycles either side of it.
  The two pumps that gave each side alone (qup_mid_fc, qdn_mid_fc, read by no row) are gone.
- The charge into OUT is integrated by the simulator (the vm current, reversed, into 1 fF), which
  allows a 5 ns step between the edges; the step at the edges stays under the solver's control.
- UP and DN are written out cycle by cycle as PWL sources. A leading pulse made by a second source
  in series with the pulse train (or summed by a B source) took eight times the Newton iterations
  with KLU on SG13G2 (40,125 against 4,907 for three cycles of one pump; without KLU 4,907 as well),
  and on the tests' ideal pump it moved each cycle's charge by about 0.0005 fC.

iout and powerup were tried in one-netlist forms as well (one transient for both sweeps; VDD's
PWL altered between the ramps in place of `reset`). With signoff's start-up file reading the
extracted netlist costs about a second, so they saved nothing measurable (3.9 against 4.0 CPU-s
an iout run), and on SG13G2 the one-transient iout stopped with too small a time step at IBIAS at
the UP-to-DN switch in 15 of 96 runs; both keep their earlier form.

The same figures at tt on the schematic, from `signoff sim CONFIG BENCH --corner tt --schematic`
with a scratch copy of signoff/chargepump_sky130.toml, the earlier decks from the commit before
this change and the short forms from this change, each in its own copy of the project:

| figure | earlier deck | short form | short form, step 100 ps |
|---|---|---|---|
| qnet_lo_fc / qnet_mid_fc / qnet_hi_fc | -0.2331 / 0.2186 / 0.6800 | -0.2303 / 0.2205 / 0.6883 | -0.2314 / 0.2196 / 0.6877 |
| gup_lo / mid / hi, % | 5.570 / 4.103 / 2.196 | 5.739 / 4.204 / 2.240 | 5.732 / 4.196 / 2.232 |
| gdn_lo / mid / hi, % | 3.323 / 4.437 / 5.668 | 3.278 / 4.409 / 5.761 | 3.238 / 4.371 / 5.724 |
| qdrift_lo / mid / hi, fC | 0.0430 / 0.0153 / 0.0056 | 0.0397 / 0.0145 / 0.0063 | 0.0387 / 0.0140 / 0.0059 |
| idd_avg_ua | 19.516 | 19.515 | 19.515 |
| gs_u1 / d1 / u2 / d2, % (charge_small) | 4.926 / 5.450 / 5.129 / 4.566 | 6.031 / 5.253 / 5.053 / 4.586 | 5.963 / 5.463 / 4.953 / 4.860 |
| CPU s at tt, charge / charge_small | 310 / about 75 | 29.6 / 10.5 | |

Net charge agrees within 0.009 fC, the steps for the 1 ns phase error within 0.17 points, the
drift within 0.0033 fC and idd within 0.001 uA. The small steps differ by up to 1.1 points (0.011 fC of a 1 fC step,
gs_u1): the sequence reads a step one cycle after a locked cycle, where the five-pump deck read a
pump that led in every cycle; the row's limit is 20 %. The short form's own step error, 5 ns
against 100 ps between the edges: net charge under 0.0011 fC, the 1 ns phase steps under 0.04
points, the drift under 0.001 fC and the small steps under 0.21 points. On the tests' ideal pump, whose current follows UP's corners
at once, the small steps carry about 0.003 fC from the simulator's first-order step after each
corner (signoff/pending, hoglet:miss:benches/ideal_small_steps); a transistor pump's current lags
its edges, and the settling cases read their hand figures within 0.1 %.

On the extracted block at tt (Magic's C extraction) the short forms take about 140 CPU-s (charge
at a 1 ns step) and 40 (charge_small at 5 ns).
