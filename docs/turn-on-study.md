# Turn-on study: the charge each turn-on takes from the pump (SKY130)

The central design study of the plan (design review O2, L2, B1): at each turn-on, node A (B) must
reach its on-level before the side's current reaches OUT, and what that takes out of the pump moves
net charge with V(OUT). A row that stays out of reach needs analysis and three recorded attempts.
This is attempt 1.

| attempt | what it is | up side lost, lo / mid / hi | down side lost, lo / mid / hi | verdict |
|---|---|---|---|---|
| 0 (reference) | the same pump with the pre-charge switches held off | 390 / 277 / 233 fC | 96 / 100 / 102 fC | - |
| 1 | pre-charge of A from AR and of B from BR for three gate delays at each turn-on, AR and BR decoupled by 1 pF | 379 / 270 / 230 fC | 89 / 96 / 101 fC | removes 2 to 8 % of the loss; the loss is not node A's swing alone |

"Lost" is iref x (tlong + tedge) less the charge a side alone gives OUT in a 60 ns pulse, the fifth
cycle from rest (601 fC would be a loss of none).

## Method

- Hand figure (hoglet/physics.py through hoglet/sizing.py, predictions in designs/sky130/sizing.json):
  C_A = 193.5 fF and C_B = 81.4 fF at the on-point (source drain junction and gate-drain
  capacitance from the tables, plus two thirds of the cascode's gate capacitance), A_on = 1.611 V,
  B_on = 0.189 V. Without pre-charge, C_A (A_on - V(OUT)) = 244 / 138 / 31 fC and C_B (V(OUT) -
  B_on) = 13 / 58 / 103 fC at 0.35 / 0.9 / 1.45 V; net charge -231 / -80 / +72 fC at tpulse.
  With the pre-charge from a 1 pF node the residual C^2 swing / (C + C_dec) is 40 / 22 / 5 fC up
  and 1 / 4 / 8 fC down.
- Transient: benches/turn_on.sp (each side alone at vlo, mid, vhi, 60 ns pulses, step at most
  tedge) on designs/sky130/chargepump.spice at tt, 27 C, with ngspice 45 and the kit's tt models,
  once as sized and once with SPCU's gate on VDD and SPCD's gate on VSS (the reference).
- Probe: benches/turn_on_probe.sp, one pump, UP alone at mid-window, 60 ns pulses: VBP, PS, A,
  GPC and the OUT current read at points of the fourth cycle.
- Runs: `make study` (benches/study.sh sky130, outside CI), on the working tree on top of ca8f3ae,
  whose designs/sky130/chargepump.spice is the one committed with this record.

## Figures

- The loss is far above the hand figure and falls with V(OUT) by about 143 fC/V on the up side
  (390 to 233 fC over 1.1 V), near C_A; an offset of about 230 fC stays at vhi, where A swings 0.3 V.
- Probe, 5 / 20 / 55 ns into the pulse: the up current into OUT is -0.2 / 5.1 / 7.9 uA of 10; VBP
  rises from 0.630 V before the pulse to 0.672 / 0.677 / 0.665 V. VBP's kick, 47 mV at gm/ID 13,
  takes half of MP's current for tens of nanoseconds: PS rises from about VBP + VT (1.63 V, MP at
  its threshold while SP is off) to VDD through MP's gate-source capacitance, about 1.7 pF of a
  84 x 4 um device, against 0.2 pF of decoupling on VBP.
- Before the pulse A sits at 1.586 V, not at V(OUT) = 0.9 V: the buffer's 1 uA tails cannot return
  the 155 fC that A dumps on VBUF at each turn-off within a cycle, so SW1 does not hold A at
  V(OUT). At 5 ns A is at 1.09 V (MPC on, A discharging into OUT).
- So in attempt 1 the pre-charge sets A near AR, but the loss comes from the source's gate kick and
  from a buffer that cannot do its part; node A's swing is the smaller term.
- Consequence on the rows, charge bench at tt on the schematic (benches/charge.sp, same run): with
  tpulse 1.5 ns neither side turns on (up alone 0.012 fC against 16 fC), net charge 0.52 fC and a
  phase-gain error of 100 %: a dead zone, as the second review's case 1 foresaw.

## What attempt 2 will change

Decouple VBP and VBN many times the sources' gate-source capacitance (or hold PS near VDD while the
side is off so that no kick reaches VBP), give the buffer the current to restore A and B within
a cycle, and size the sources with the smallest gate area the mismatch aim allows. Not run yet.
