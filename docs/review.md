# Review table

Each finding of the plan's design review ("Hoglet: design review of the plan") and each case of the
second review of the plan (issue 6), with what covers it in the project today. "Not built yet" means
no test or run of the project covers it; the part it needs is on signoff/pending.

## Design review of the plan

| finding | what it is | covered by |
|---|---|---|
| O1 | off-state leakage can't meet 1 nA with biased cascode gates; the off side's cascode gate goes to its rail | not built yet (leak bench at every process corner, 85 C) |
| O2 | net charge moves with V(OUT) as (C_A + C_B) V(OUT); the design must cancel the turn-on term | partly: cp_psrc and cp_nsrc keep node A and B drains to one column shared by two fingers and state their drain diffusion (designs/sky130/cp_psrc.spice, cp_nsrc.spice); physics.py's turn-on charge of a drain node against a transient of that node slewed by 1 uA, both kits (tests/test_physics_ngspice.py); net_charge row, turn-on study and check-prediction not built yet |
| O3 | a 30-sample sigma can't carry the proof, and ran only at tt | the mismatch_sigma row runs 30 seeds at tt, ss_cold and ff_cold in the locked limits; the Pelgrom fit's predicted sigma against a direct 30-mirror Monte Carlo with its sampling band printed (tests/test_mismatch.py); the 60-sample proof not built yet |
| O4 | signed currents broke the down-current row | not built yet (bench test with unequal currents in both orders) |
| O5 | the datasheet had no place in the flow | not built yet (make datasheet, check-datasheet) |
| L1 | the leakage fault holds at every corner, and the rail-switched cascode must rebuild its channel charge | not built yet (leak and charge benches) |
| L2 | a pump that never turns on passed net_charge | not built yet (phase_gain row of the charge bench); see also case 1 below |
| L3 | cascode_min_length may not fail current_window | not built yet (fault predictions in sizing.json, the fault run on the schematic) |
| B1 | a 2 ns pulse can't slew node A at matching sizes | not built yet (turn-on study, per-side charges, phase_gain) |
| B2 | no budget tied leakage to buffer offset or counted switched gates | not built yet (leak bench, idd_avg_ua) |
| B3 | the charge bench's step sets accuracy and CI time | not built yet (one recorded run at tt against a 10 ps step) |
| B4 | the budget overran 2 cores | partly: .ci/run prints the wall time of each signoff run and of the whole run; one table deck per kit, device and temperature with every L and VSB as an instance, CPU time printed (58.7 s SKY130, 8.9 s SG13G2, docs/kits.md); the sweep apart from the lookup (tests/test_tables.py); sizing not built yet |
| B5 | the area line had no parts, the 30-sample sigma no margin | partly: signoff prints cp_psrc.area_um2 and cp_nsrc.area_um2 for the drawn source pairs; the pair coefficients measured on both kits (docs/kits.md: 4.68 and 8.22 mV um on SKY130); area per line in sizing.json not built yet |

## Second review of the plan (issue 6)

Read from the plan and the specification; no simulation of the pump could be run, since no charge
bench or pump netlist exists yet. Each case held on reading; each rule is carried into the part's
description (docs/benches.md) and each case stands on signoff/pending until the part is built.

| case | what it is | state |
|---|---|---|
| 1 | phase_gain at 1 ns passes a pump whose sides need longer to turn on than tpulse: with a 0.65 ns turn-on and tpulse 0.5 ns, no charge flows for errors under 0.15 ns (a 0.3 ns dead zone) while 1 ns gives 8.5 fC of 10, a 15 % error | not built yet: the charge bench also applies +-0.1 and +-0.2 ns and holds each step to iref x error within 20 %; hoglet:miss:review/phase_gain_dead_zone |
| 2 | net charge is held to 3 fC only with nominal devices: at tpulse 10 ns a 1.5 % mismatch sigma adds 1.5 fC per sigma | not built yet: sizing chooses tpulse so that abs(qnet) + 3 sigma iref tpulse <= 3 fC at each Monte Carlo corner, and a fixed-seed Monte Carlo of the charge bench confirms it; hoglet:miss:review/net_charge_mismatch |
| 3 | two cycles within 0.1 fC bound the drift per cycle, not the drift to come: a 3.2 us node still rising 0.1 fC a cycle at 2.0 fC ends near 3.4 fC | not built yet: the charge bench estimates the remaining drift from the ratio of successive cycle-to-cycle changes and requires it under 0.1 fC within a fixed cycle count, or fails; hoglet:miss:review/charge_settling |
