# Review table

Each finding of the plan's design review ("Hoglet: design review of the plan") and each case of the
second review of the plan (issue 6), with what covers it in the project today. "Not built yet" means
no test or run of the project covers it; the part it needs is on signoff/pending.

## Design review of the plan

| finding | what it is | covered by |
|---|---|---|
| O1 | off-state leakage can't meet 1 nA with biased cascode gates; the off side's cascode gate goes to its rail | the pump switches the off side's cascode gate to its rail (MGPU, MGND; tests/test_pump.py); the leak bench (benches/leak.sp) at every corner at 85 C by the leakage row, on the schematic until the layout exists |
| O2 | net charge moves with V(OUT) as (C_A + C_B) V(OUT); the design must cancel the turn-on term | partly: cp_psrc and cp_nsrc keep node A and B drains to one column shared by two fingers and state their drain diffusion (designs/sky130/cp_psrc.spice, cp_nsrc.spice); physics.py's turn-on charge of a drain node against a transient of that node slewed by 1 uA, both kits (tests/test_physics_ngspice.py); net_charge row, turn-on study and check-prediction not built yet |
| O3 | a 30-sample sigma can't carry the proof, and ran only at tt | the mismatch_sigma row runs 30 seeds at tt, ss_cold and ff_cold in the locked limits; the Pelgrom fit's predicted sigma against a direct 30-mirror Monte Carlo with its sampling band printed (tests/test_mismatch.py); the 60-sample proof not built yet |
| O4 | signed currents broke the down-current row | tests/test_benches.py: the iout and charge benches on an ideal pump with unequal currents in both orders |
| O5 | the datasheet had no place in the flow | not built yet (make datasheet, check-datasheet) |
| L1 | the leakage fault holds at every corner, and the rail-switched cascode must rebuild its channel charge | leak and charge benches in sign-off (schematic); the turn-on study's probe reads GPC (docs/turn-on-study.md) |
| L2 | a pump that never turns on passed net_charge | the phase_gain row (charge bench) and the project's phase_gain_small row (charge_small bench); the sized schematic shows exactly this pump, 87 to 95 % phase-gain error over the corners (docs/turn-on-study.md) |
| L3 | cascode_min_length may not fail current_window | partly: sizing.json predicts each fault's effect (cascode_min_length: 3.0 % against 5 %, not caught); the faults are not planted yet |
| B1 | a 2 ns pulse can't slew node A at matching sizes | turn-on study attempts 1 and 2 (docs/turn-on-study.md), per-side charges qup_mid_fc and qdn_mid_fc, phase_gain; the finding holds on the sized schematic |
| B2 | no budget tied leakage to buffer offset or counted switched gates | leak bench; idd_avg_ua of the charge bench (14.6 to 15.7 uA over the corners on the schematic, signoff run of docs/turn-on-study.md's attempt 2) |
| B3 | the charge bench's step sets accuracy and CI time | the step record in docs/benches.md: the committed pump within 0.2 fC of a 10 ps step at two points at tt (0.12 and 0.089 fC); attempt 1's pump missed by 1.1 fC |
| B4 | the budget overran 2 cores | partly: .ci/run prints the wall time of each signoff run and of the whole run; one table deck per kit, device and temperature with every L and VSB as an instance, CPU time printed (58.7 s SKY130, 8.9 s SG13G2, docs/kits.md); the sweep apart from the lookup (tests/test_tables.py); sizing not built yet |
| B5 | the area line had no parts, the 30-sample sigma no margin | partly: signoff prints cp_psrc.area_um2 and cp_nsrc.area_um2 for the drawn source pairs; the pair coefficients measured on both kits (docs/kits.md: 4.68 and 8.22 mV um on SKY130); area per line in designs/sky130/sizing.json (7166 um2 predicted, over the 6000 um2 row) |

## Second review of the plan (issue 6)

Read from the plan and the specification. Each case held on reading and in a simulation of an ideal
pump (tests/test_benches.py); each rule is carried into the part (docs/benches.md).

| case | what it is | state |
|---|---|---|
| 1 | phase_gain at 1 ns passes a pump whose sides need longer to turn on than tpulse: with a 0.65 ns turn-on and tpulse 0.5 ns, no charge flows for errors under 0.15 ns (a 0.3 ns dead zone) while 1 ns gives 8.5 fC of 10, a 15 % error | fixed: benches/charge_small.sp applies +-0.1 and +-0.2 ns at mid and the project's row phase_gain_small holds each step within 20 %; an ideal pump with the case's 0.65 ns turn-on passes phase_gain (about 5 %) and fails phase_gain_small (about 50 %) in tests/test_benches.py |
| 2 | net charge is held to 3 fC only with nominal devices: at tpulse 10 ns a 1.5 % mismatch sigma adds 1.5 fC per sigma | still open (listed): sizing applies abs(qnet) + 3 sigma iref tpulse <= 3 fC (sizing.json tpulse_rule, unmet at 39.0 fC); no Monte Carlo of the charge bench yet; hoglet:miss:review/net_charge_mismatch |
| 3 | two cycles within 0.1 fC bound the drift per cycle, not the drift to come: a 3.2 us node still rising 0.1 fC a cycle at 2.0 fC ends near 3.4 fC | fixed: the charge bench prints qdrift_*_fc from its last three cycles and the project's row charge_settled holds it under 0.1 fC; an ideal pump drifting with 3.2 us reads the drift to come within 5 % of d2 r / (1 - r) (tests/test_benches.py) |
