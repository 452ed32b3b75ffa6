# Benches

Plain ngspice decks in benches/, run by signoff with the corner's models, parameters (vlo, vhi,
iref, fref, tphase, tedge) and the design's tpulse (designs/KIT/pump.param). Each prints its figures
as `name = value`; tests/test_benches.py runs each on an ideal pump (tests/cases/) whose figures are
known by hand.

| bench | method | figures |
|---|---|---|
| iout | OUT of two pumps (UP on, DN on) held by one source ramped from vlo to vhi at 1 V/ms, 10 mV a time step | iup_mid_ua, idn_mid_ua, mismatch_mid_pct, mismatch_max_pct, ipump_dev_max_pct, rout_up_mohm, rout_dn_mohm |
| charge | eleven pumps, OUT held at vlo, mid, vhi: locked, UP leading by tphase, DN leading, each side alone at mid; five cycles from rest, step at most tedge | qnet_lo_fc, qnet_mid_fc, qnet_hi_fc, qnet_max_fc, qup_mid_fc, qdn_mid_fc, qgain_err_max_pct, idd_avg_ua, qdrift_lo/mid/hi/max_fc |
| charge_small | five pumps at mid: locked, UP and DN leading by 0.1 and 0.2 ns | qgain_small_err_max_pct (row phase_gain_small, the project's own) |
| leak | UP = DN = 0, OUT ramped as in iout, at 85 C by the row's `at` | ileak_max_na, ileak_mid_na |
| turn_on, turn_on_probe | the turn-on study's decks, outside sign-off (`make study`) | lost charge per side, node voltages |

## Method notes

- DC sweeps of this pump needed gmin stepping at every point (about 0.4 s a point, 80 s a sweep),
  so iout and leak sweep OUT by a slow ramp in a transient instead. OUT's capacitance, 9 fF by an
  AC run at 100 kHz, takes 9 pA at 1 V/ms: under 0.0001 % of the pump current, and read as leakage
  on the leak bench (about 1 % of its 1 nA limit, reading high). At tt the ramp gave iup_mid_ua
  9.95134 against 9.951354 from a DC sweep of the same netlist.
- A `par()` expression in a `.meas` adds a behavioural source to the circuit, which broke DC
  convergence; the benches measure raw vectors and compute figures with `param=` lines.
- mismatch_max_pct divides the largest up-down difference over the window by the smallest mean,
  so it never reads below the pointwise figure (at tt 2.035 % against 2.032 % pointwise).

## Rules carried from the second review of the plan (issue 6)

| part | rule | case | state |
|---|---|---|---|
| charge_small | phase errors of +-0.1 and +-0.2 ns at mid; each step, less the locked net charge, within 20 % of iref x error | 1 | built, row phase_gain_small |
| charge | settling: from the last three cycles' net charges, d1 = q4 - q3, d2 = q5 - q4, r = d2 / d1; the drift to come, d2 r / (1 - r) for abs(r) < 1, under 0.1 fC; both changes under 0.005 fC count as settled; otherwise 999 fC (not settled in the fixed count) | 3 | built, row charge_settled |
| sizing | tpulse so that abs(qnet) + 3 sigma iref tpulse <= 3 fC at the predicted qnet and sigma | 2 | built (sizing.json tpulse_rule), unmet |
| charge, Monte Carlo | a fixed-seed Monte Carlo of the charge bench confirms the sizing rule | 2 | not built |

## Time step of the charge benches (design review B3)

| run | 10 ps | 100 ps (tedge) | difference |
|---|---|---|---|
| attempt 1: UP alone for 60 ns at mid-window, fifth cycle, charge into OUT | 330.93 fC | 329.81 fC | 1.12 fC |
| attempt 1: locked at mid-window, tpulse 1.5 ns, fifth cycle | -0.012 fC | 0.015 fC | 0.027 fC |
| attempt 2: UP alone for 60 ns at mid-window | 436.76 fC | 436.64 fC | 0.12 fC |
| attempt 2: locked at mid-window, tpulse 1.5 ns | -2.622 fC | -2.710 fC | 0.089 fC |

Runs: `make study` (benches/charge_step.sp at `.tran` maximum step 10 ps and 100 ps), tt, 27 C, on
designs/sky130/chargepump.spice of each attempt (docs/turn-on-study.md). The plan's bar is 0.2 fC:
attempt 1's pump missed it by 1.1 fC where it conducted for 60 ns with its slow, large transients;
the committed pump (attempt 2) is within it at both points. Before the benches were written, a
one-pump deck at mid (not kept) gave attempt 1's locked net charge 0.28 fC off with a 1 ns step and
2.1 fC off with a 2 ns step.
