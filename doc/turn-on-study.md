# Turn-on study: the charge each turn-on takes from the pump (SKY130)

The central design study of the plan (design review O2, L2, B1): at each turn-on, node A (B) must
reach its on-level before the side's current reaches OUT, and what that takes out of the pump moves
net charge with V(OUT). A row that stays out of reach needs analysis and three recorded attempts.
Attempts 1 to 7 are recorded; the table below gives the first two.

| attempt | what it is | up side lost, lo / mid / hi | down side lost, lo / mid / hi | verdict |
|---|---|---|---|---|
| 0 (reference) | attempt 1's pump with the pre-charge switches held off | 390 / 277 / 233 fC | 96 / 100 / 102 fC | - |
| 1 | pre-charge of A from AR and of B from BR for three gate delays (0.35 ns) at each turn-on, AR and BR decoupled by 1 pF | 379 / 270 / 230 fC | 89 / 96 / 101 fC | removes 2 to 8 % of the loss; the loss is not node A's swing alone |
| 2 | pre-charge pulse longer than PS's rise (delay inverters at L = 2 um, about 2.9 ns), pre-charge switches as wide as the source switches, the VBPC diode no narrower than the tables' 5 um (8.91 x 8 um) | 200 / 164 / 149 fC | 84 / 88 / 90 fC | halves the up side's loss; still a dead zone at tpulse 1.5 ns (phase gain 89.6 % at tt) |
| 2, reference | attempt 2's pump with the pre-charge switches held off | 344 / 290 / 233 fC | 100 / 103 / 105 fC | - |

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
- Runs: `make study` (benches/study.sh sky130, outside CI). Attempt 1: on the working tree on top
  of ca8f3ae (designs/sky130/chargepump.spice as committed in 726ed90). Attempt 2: on the working
  tree on top of 1ecfa9a, whose designs/sky130/chargepump.spice is the one committed with this record.

## Figures of attempt 1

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
  from a buffer that cannot do its part; node A's swing is the smaller term. (Attempt 2 revised the
  second part: a stronger buffer made the loss worse; MP's channel charge, drawn from A while PS
  rises, is the larger term.)
- Consequence on the rows, charge bench at tt on the schematic (benches/charge.sp, same run): with
  tpulse 1.5 ns neither side turns on (up alone 0.012 fC against 16 fC), net charge 0.52 fC and a
  phase-gain error of 100 %: a dead zone, as the second review's case 1 foresaw.

## Attempt 2

What attempt 1 pointed at was tried in variants, each re-sized by `hoglet size` and run through the
study's decks (benches/study.sh) and, for the best, the charge and iout benches at tt on the
schematic, in a copy of the working tree on top of 726ed90 and 1ecfa9a (runs not kept):

| variant | change | area predicted | up lost lo / mid / hi | down lost | phase gain at 1.5 ns |
|---|---|---|---|---|---|
| V1a, V1b | VBP, VBN, VBPC, VBNC decoupled by 5 pF, 10 pF | 13855, 20984 um2 | 187 / 138 / 121, 155 / 120 / 107 fC | 62-74, 48-58 fC | - |
| V2a, V2b | buffer tails 4 uA, 10 uA | 7225, 7670 um2 | 344 / 330 / 332, 294 / 284 / 290 fC | 88-99, 85-96 fC | - |
| V4e | pre-charge pulse about 2.9 ns, pre-charge switches as wide as SP and SN | 7053 um2 | 293 / 198 / 187 fC | 82-88 fC | - |
| V5b | V4e and the VBPC diode at the tables' width: adopted as attempt 2 | 7166 um2 | 200 / 164 / 149 fC | 84-90 fC | 89.6 % |
| V7 | V5b, 10 pF decoupling and a 1.67 % mismatch aim (MP 41 x 2 um) | 18683 um2 | 26 / 28 / 31 fC | 39-42 fC | 49.5 %; 20.6 % at 2.5 ns with 3.6 fC net charge |

Findings:
- MP's channel charge is taken from A while PS rises (about 2 ns): with a 0.35 ns pre-charge A fell
  to 0.28 V (to -0.6 V with a stronger buffer) and MPC stayed off for 5 to 10 ns. A stronger buffer
  makes the loss worse (V2) and breaks the supply row (20.5 and 32.5 uA predicted): not adopted.
- GPC's swing kicked VBPC by 103 mV through 0.2 pF; the VBPC diode, 0.79 um wide, sat outside the
  tables' 5 um reference and put VBPC 60 mV above its prediction, MP in triode at VDS 0.08 V. At
  the tables' width (V5b) mismatch_max fell from 2.04 % to 0.46 % at tt.
- Decoupling halves the loss but costs 6046 um2 at 5 pF and 11529 um2 at 10 pF against the
  6000 um2 area row: not adopted at that size.
- The source's gate area sets its turn-on: at 41 x 2 um (mismatch aim 1.67 %, above the plan's
  1.2 % aim for a 1.5 % row: not adopted) the up side turns on nearly as fast as the down side,
  but no tpulse met both net_charge and phase_gain (2.5 ns: 20.6 %, 3.6 fC; 3 ns: 6.1 %, 5.1 fC).

Adopted as attempt 2: V5b (hoglet/sizing.py PRECHARGE_DELAY_L_UM, the pre-charge switch widths, the
VBPC diode's minimum width; hoglet/pump.py's pass_pc_p role). Figures of the adopted design, `make
study` on the working tree of this record: the table's attempt 2 rows, and VBP kicked by 40 mV (0.646
to 0.686 V at 5 ns), A at 1.562 V before the pulse and 1.648 V at 5 ns, the up current into OUT 3.7 /
7.4 / 8.6 uA at 5 / 20 / 55 ns. signoff run on the schematic, all corners: mismatch_window 0.34-0.83 %,
mismatch_sigma 1.23-1.40 %, current_window 0.27-0.48 %, leakage 0.010-0.013 nA, pump currents 9.97-10.01 uA
met; net_charge 0.14-4.12 fC, phase_gain 87-95 %, phase_gain_small 90-107 % and charge_settled
(999 fC at three corners: not settled in five cycles) missed.

## Attempt 3: the plan after the design review

Attempt 3 builds doc/turn-on-plan.md after its review: each side's node A (B) is pre-charged from a
reservoir of its own (ARS, BRS, 3.2 pF each) that a keeper holds at the on-level outside the replica
loop, the pre-charge switch closes two logic stages before the source switch, the source switches
are sized for Ron x Cgs = 0.15 ns, and four PMOS capacitors driven in anti-phase cancel what PS, NS,
GPC and GNC push into VBP, VBN, VBPC and VBNC. tpulse is 2 ns. Every size comes from hoglet/sizing.py
(designs/sky130/sizing.json of this record).

Three findings of the probes on the way, on copies of the tool's netlist at tt (runs not kept):

- The reservoir cannot sit on AR or BR. With 5 pF on AR the replica loop had to refill it through
  MPR, which pulled VBP down by 40 mV over 20 ns and ran the up current to 13.6 uA; on its own node
  with a keeper, VBP held within 1 mV and the current within 1 % of 10 uA after 1.5 ns.
- A single narrow keeper sat 21 mV below A_on at DC, through the width-dependent threshold of the
  kit's cards (MPCD's vth 0.991 V against MPC's 1.033 V). Each keeper is now one finger of its side's
  source and one of its cascode, and the sources and cascodes have at least 8 fingers: ARS then sat
  1.3 mV from A_on at DC.
- The table's VSB grid (0, 0.4, 0.8 V) put the source kick at 189 fC against about 110 fC in a test
  circuit: the body effect of the source's own 0.22 V drop halves the swing's inverted part. The
  tables now hold VSB 0.2 V (0.15 V on SG13G2) and the sizing reads the swing there.

Measured budget per mechanism and side, tt, 27 C: `make study` (benches/turn_on.sp on the committed
pump and on copies with one cure taken out; each side alone for tpulse at vlo / mid / hi, a 20 ns
pulse at mid for the waveform figures). A side that turned on at once would give iref x (tpulse +
tedge) = 21 fC. Each term is what the cure adds to the side's charge, full pump less the copy without
it; the hand figure is the sizing's (sizing.json).

| term | hand figure | measured | side's charge with and without the cure, lo / mid / hi |
|---|---|---|---|
| source kick into VBP | 142.9 fC through Cgs(MP) as PS swings 0.225 V | PS swings 0.221 V; VBP moves 61 mV uncancelled, 11.5 mV with CKP | up 13.40 / 13.96 / 14.34 fC with, 9.78 / 10.02 / 10.14 without |
| source kick into VBN | 118.6 fC as NS swings 0.187 V | NS swings 0.210 V; VBN moves 48 mV uncancelled, 10.1 mV with CKN | down 12.65 / 12.09 / 11.80 with, 8.61 / 8.35 / 8.14 without |
| cascode gate into VBPC | 36.7 fC from VBPC | VBPC moves 55 mV uncancelled, 21 mV with CKPC | up, as above with; 8.97 / 9.34 / 9.60 without |
| cascode gate into VBNC | 12.2 fC from VBNC | VBNC moves 58 mV uncancelled, 46 mV with CKNC | down, as above with; 9.40 / 8.91 / 8.69 without |
| A and B swing (pre-charge) | up 178 / 100 / 23 fC, down 22 / 101 / 181 fC from the reservoirs | ARS droops 24.6 mV and BRS 19.9 mV at mid (79 and 64 fC on 3.2 pF); A is 11.6 mV and B 7.4 mV from their on-levels at the window's end | without the pre-charge each side gives -1.2 to 0.005 fC: a dead zone |
| on-levels against V(OUT) | droop slope 14.0 fC over the window (C^2 swing / C_res) | lock net charge 0.79 / 1.09 / 1.44 fC at lo / mid / hi: 0.65 fC over the window | |
| MP and MN channel charge | 79 and 47 fC (plan) | not separated: it lands on A and B inside the pre-charge window | |
| the buffer's return | 20 to 76 fC left on VBUF in lock (review P10) | VBUF 13.7 mV above OUT (up alone) and 11.5 mV below (down alone) 1 ns before the next edge | |

The turn-on takes about 1 ns on each side (t90 of the up side 1.18 ns at mid), and both sides lose
about the same (up 7.0 fC, down 8.9 fC at mid), so net charge in lock is the small difference. The
hand figures for the swings hold (PS 2 %, NS 11 %); the reservoirs' draw is 27 % (up) and 58 %
(down) below the hand figure C (V_on - V(OUT)), which takes C_A and C_B at the on-point rather than
along the swing, and the droop model's slope (14.0 fC) is twenty times the measured one, since the
keepers refill during the window. Both are listed misses of the sizing's predictions.

Attempt 3 on the schematic at the six corners, `signoff run signoff/chargepump_sky130.toml` (spec
items on the schematic) and the same benches run by hand before it:

| corner | net charge lo / mid / hi, fC | phase gain, % | small steps, % | drift, fC | VDD current, uA |
|---|---|---|---|---|---|
| tt | 0.79 / 1.09 / 1.44 | 5.7 | 4.5 | 0.004 | 19.0 |
| ss_hot | 1.46 / 0.98 / 1.03 | 9.3 | 8.0 | 0.030 | 19.3 |
| ss_cold | 1.49 / 1.61 / 1.64 | 17.5 | 15.9 | 999 (mid: 0.005 then 0.012 fC) | 18.5 |
| ff_cold | 0.53 / 1.08 / 1.55 | 5.8 | 2.5 | 0.007 | 18.8 |
| sf_hot | 2.32 / 2.06 / 2.03 | 10.2 | 8.9 | 0.011 | 19.3 |
| fs_hot | 1.38 / 1.26 / 1.24 | 9.6 | 9.3 | 0.012 | 19.8 |

Runs: `signoff run signoff/chargepump_sky130.toml` on the working tree of this record (its
spec/values.csv); the same decks run by hand before it gave the same figures. The row items
net_charge, phase_gain and phase_gain_small are met on the schematic at every corner; the case-2
goal reads 2.98 fC against 3 fC; charge_settled misses at ss_cold; the supply current (stretch)
is 18.5 to 19.8 uA.

## Attempt 3 after the sizing issue

The sizing issue changed the finger rule (sources in fingers of 5 to 7 um, the tables' model bin;
at least four fingers, so the keepers run at I / 12 and I / 4), the source swing's model (the
source's own subthreshold discharge over the off time, 0.21 and 0.19 V against 0.221 and 0.210 V
measured) and the charge benches (four cycles, KLU). `signoff run signoff/chargepump_sky130.toml`
on the committed netlist of the sizing issue:

| row | over the six corners |
|---|---|
| net_charge | 0.18 to 0.90 fC |
| phase_gain | 2.6 to 9.8 % |
| phase_gain_small | 3.2 to 10.6 % |
| charge_settled | 0.03 to 0.08 fC; 999 at ss_cold and ff_cold |
| case-2 goal | 1.56 fC against 3 fC |
| supply_current (stretch) | 19.0 to 20.3 uA |

A try with 1 pF on each bias node (against 0.2 pF) helped SG13G2's VBPC but slowed every bias
node's settling past the drift row on SKY130 (0.12 to 0.58 fC at four corners) and was dropped.
The same description on SG13G2, with no turn-on attempt of its own yet, meets the DC rows and
misses net charge at ss_hot (4.18 fC) and phase gain at five corners (up to 27.6 %): its up side
reaches 9 uA about 1.5 ns after the edge, with VBP under-cancelled by 9 mV and ARS 30 mV below
A_on (signoff/pending).

## What attempt 4 would change

The margins are thin at ss_cold (phase gain 17.5 %, small steps 15.9 %) and the down side's
cascode-gate kick is only a fifth cancelled (CKNC sized from 12 fC; VBNC still moves 46 mV). The
drift at ss_cold reads 999 because two changes of 0.005 and 0.012 fC do not show a decay; a sixth
cycle would decide it. The area is over the row (9429 um2 predicted against 6000 um2): the
reservoirs take 1784 um2 and the generator's source arrays 3519 um2.

## The compact block: CKNC trimmed on its extraction

The compact floorplan of issue 15 (doc/layout.md) left the dead zone of the first drawing in place
(phase gain 88.9 to 95.6 %) and moved net charge: 1.49 to 2.40 fC over the corners, -2.40 fC at
fs_hot and vlo, and with the mismatch sigma of that run (1.115 %) the case-2 goal read 3.07 fC
against 3 fC. Inside the dead zone the net charge is what the kicks and charge sharing leave, and
it tilts with V(OUT): negative at vlo at every corner, positive at vhi. The down side's kick into
VBNC sets its offset most cheaply. Probes on the extracted netlist of 7fbae18 (the charge bench as
signoff writes it, one run a corner, device widths scaled in a copy of the netlist; scratch folder,
not kept), worst of vlo / vhi:

| change on 7fbae18's extraction | fs_hot vlo / vhi, fC | sf_hot vlo / vhi, fC | ss_hot vlo / vhi, fC |
|---|---|---|---|
| none | -2.40 / 0.03 | -1.90 / 1.63 | -1.96 / 0.52 |
| CKPC x 1.2 | -2.23 / 0.26 | -1.64 / 2.05 | -1.78 / 0.86 |
| CKPC x 0.8 | -2.55 / -0.18 | -2.14 / 1.24 | -2.09 / 0.36 |
| CKNC x 1.3 | -2.73 / -0.16 | -2.28 / 1.39 | -2.20 / 0.45 |
| CKP x 1.1 | -2.40 / 0.02 | -1.90 / 1.60 | -1.95 / 0.58 |
| CKNC x 0.7 | -2.09 / 0.20 | -1.54 / 1.85 | -1.70 / 0.74 |

CKNC moves the worst corner (fs_hot, vlo) by 1.4 times what it moves the other end (sf_hot,
vhi); CKPC moves the other end 2.5 times as much. The sizing now gives CKNC a fraction of the charge GNC draws from VBNC
(KICK_NC_TRIM in hoglet/sizing.py), redrawn and signed off whole at each fraction
(`signoff run signoff/chargepump_sky130.toml` on the working tree over 7fbae18):

| CKNC, fraction of its charge (W x L, um) | net charge, six corners | worst at | case-2 goal |
|---|---|---|---|
| 1 (0.69 x 2) | 1.49 to 2.40 fC | fs_hot, vlo | 3.07 fC (sigma 1.115 %) |
| 0.75 (0.52 x 2) | 1.27 to 2.14 fC | fs_hot, vlo | 2.80 fC (sigma 1.115 %) |
| 0.65 (0.45 x 2): adopted | 1.19 to 2.03 fC | fs_hot, vlo | 2.70 fC (sigma 1.115 %) |
| 0.5 (0.42 x 1.63) | 1.17 to 2.21 fC | sf_hot, vhi | 2.81 fC (sigma 0.996 %) |

These figures were read at the fourth locked cycle. The charge bench now reads the eighth (doc/
benches.md, Settling after the start-up): at 0.65 net charge then reads 1.31 to 2.15 fC (fs_hot,
vlo) and the case-2 goal 2.82 fC. This is a trim on the drawn block, not a cure: it weakens the
down side's turn-on to match the up side's inside the dead zone, and it leaves phase gain and
small steps as they were (90.9 to 96.3 %, 82.3 to 93.6 %).

## Attempts 4 and 5: the turn-on sized with its wiring (not adopted)

Attempt 4 gave the sizing each net's wiring from its own drawing (the estimate of doc/layout.md,
Wiring) and sized the turn-on with it, on the working tree over 7fbae18 (not committed): the
switches with PS and NS wiring in their Ron x C, the pass gates so that GPC and GNC slew within
0.3 ns with their wiring, the pre-charge switches so that A and B slew within 0.2 ns, the kick
capacitors for the gate and wiring charge of GPC and GNC, every logic stage as narrow as drives
its gates and wiring within 0.1 ns, the kick drivers at the switches' time constant, and a
pre-charge window of 0.8 ns; the side cells beside the arrays so that A and B stay short; the
sizing re-run on its own drawing's wiring until no net moved by more than 1 fF (at most four
passes). Read on the schematic with the wiring estimate as capacitors (the pre-layout check's
netlist) at the six corners, by hand in a scratch folder (not kept):

| attempt | worst net charge over the six corners, fC | worst phase gain, % | area predicted, um2 |
|---|---|---|---|
| 4: the turn-on sized with its wiring | 7.64 | 8.9 | 5992 |
| 5: attempt 4 with CKPC x 1.3, CKN x 0.9 and a compensation node (below) | 2.84 | 10.9 | not drawn |

Attempt 4 ends the dead zone (phase gain 8.9 % at worst) but the pump now turns on inside the
pulse, and what each side loses at its turn-on shows in net charge: it tilts by 4 to 5 fC over
the window (the reservoirs' droop, C_A squared over C_res: the up side is weakest at vlo, the down
side at vhi), and its offset moves by 4 to 5 fC over the corners (-2 to -5.4 fC, worst at
ss_cold): GPC's and GNC's swing takes a charge from VBPC and VBNC that follows VBPC across the
corners, while CKPC and CKNC cancel a fixed one. Shortening A's and B's wiring (the side cells
beside the arrays) cut the tilt most; larger reservoirs barely moved it, and larger decoupling on
VBPC and VBNC broke the drift row.

Attempt 5 searched trims on attempt 4 coordinate by coordinate (CKPC x 1 to 1.4, CKNC x 0.7 to
1.15, CKP and CKN x 0.9 to 1.1, CDARS and CDBRS x 0.8 to 1.2, 32 variants at six corners each) with
a compensation node against the tilt: an NMOS capacitor CQ on a node QC that MQR resets to a
threshold under VDD while UP is low and MQN shares with OUT while UP is high, so OUT gets
C_Q (V(QC) - V(OUT)) a cycle, more at vlo where the up side loses most. Best: 2.84 fC with CQ
0.6 um wide, which with the sigma of 1.1 % puts the case-2 goal near 3.5 fC against 3 fC, and
leaves no room for what extraction adds. Neither attempt was adopted: each trades the dead zone
for a missed net charge row. The committed block keeps attempt 3's turn-on with CKNC trimmed
(above); phase_gain, phase_gain_small and charge_settled stay on the open list with their figures.

## Attempts 6 and 7: a longer pulse, and attempt 5 drawn (not adopted)

Attempt 6 tried the lever the wiring issue names first, a longer overlap. tpulse at 3 ns instead
of 2 ns on the committed block's extraction (the sign-off's charge decks of c7e0f85 with tpulse
set in the deck, six corners, scratch folder, not kept):

| tpulse | worst net charge, fC | phase gain, % | qdrift, fC | case-2 goal, fC |
|---|---|---|---|---|
| 2 ns (committed) | 2.15 (fs_hot, vlo) | 90.9 to 96.3 | 0.037 to 0.144 | 2.82 |
| 3 ns | 4.45 (ff_cold, vlo) | 58.7 to 87.5 | 0.063 to 0.205 | 5.45 (0.9 fC per percent) |

A third more overlap leaves the dead zone (the windows still swallow the pump's current) and
doubles net charge, so tpulse stays at 2 ns.

Attempt 7 drew attempt 5: the sizing of attempt 4 (the turn-on sized with its drawing's wiring, at
most four passes) with CKPC at 1.3 and CKN at 0.9 of their charges and the compensation node CQ
(0.71 x 0.5 um) in a cell of its own beside the down side's cascodes. On the schematic with the
wiring estimate, with the twelve-cycle charge bench, it read net charge -2.93 to +2.78 fC
(ss_cold, vlo worst), phase gain 8.1 to 10.9 % and qdrift up to 0.164 fC (sf_hot). Drawn
(6019 um2) and signed off whole in a scratch worktree over c7e0f85 (`signoff run
signoff/chargepump_sky130.toml`; drc, lvs and pex pass):

| corner | net charge lo / mid / hi, fC | phase gain, % | small steps, % | qdrift, fC |
|---|---|---|---|---|
| tt | 2.09 / 4.80 / 7.79 | 25.5 | 41.0 | 0.63 |
| ss_cold | 0.67 / 2.88 / 7.30 | 17.3 | 36.5 | 999 |
| ff_cold | 3.16 / 5.97 / 8.85 | 42.3 | 52.6 | 0.37 |
| ss_hot | 1.10 / 2.79 / 6.13 | 15.8 | 21.5 | 0.73 |
| sf_hot | 3.01 / 5.83 / 6.71 | 22.7 | 36.1 | 0.83 |
| fs_hot | 2.30 / 3.40 / 6.48 | 18.2 | 30.3 | 0.69 |

The block turns on inside the pulse, but the up side is still
slow (at ff_cold a 1 ns lead of UP adds 6.0 fC, a lead of DN 8.4 fC), net charge sits 4 to 5 fC
higher than on the pre-layout netlist and tilts twice as much, and the area row misses by 19 um2.
Two probes on the extracted tt netlist placed the gap:

- The extraction's coupling capacitors (491 of its 580, between two signal nets) tied to ground at
  both ends instead: net charge 2.14 / 2.48 / 4.25 fC and phase gain 17.6 % at tt, 13.4 % at
  ff_cold. About half of the gap is coupling, which the wiring estimate does not model: UPK into
  VBPC 9.1 fF and DNK into VBNC 5.2 fF (a tenth and a sixth of CKPC and CKNC, uncancelled), PCUB
  into A 4.2 fF, UP into GPC 5.4 fF, VBP into A 7.0 fF.
- The wiring estimate against this drawing's extraction (`python -m hoglet.layout.wiring`): A
  29.4 against 49.4 fF, B 25.5 against 38.5 fF, GPC 20.7 against 30.8 fF, and the logic nets 30 to
  40 % over, so the sizing saw the analog nodes light and the logic heavy.

Before attempt 7 was read, a trim search ran on attempt 5's pre-layout netlist (18 variants at six
corners, the twelve-cycle charge deck, one at a time; scratch folder, not kept). CQ adds about 2.2
to 2.7 fC per um of width at vlo and nothing at vhi, but at mid-window its effect depends on the
corner, so it is no clean tilt control; CKPC and CKNC move every corner by 1.0 to 1.3 fC per 0.1 of
their factor; CDARS sets the drift (0.13 fC at sf_hot at full size, 0.01 fC at 0.6). The best,
CQ 1.1 um, CKPC x1.265, CKNC x0.83, CKP and CKN x0.9, CDARS x0.6, read net charge -2.14 to +2.15 fC
(ss_cold against sf_hot, a spread none of the five capacitors moves), phase gain 9.4 to 13.6 % and
qdrift at most 0.011 fC. It was not drawn: attempt 7 shows the extraction adding 4 to 5 fC to
what this netlist reads.

Attempt 7 was not adopted: it trades the dead zone for net charge near 9 fC and misses the area
row. The committed block keeps attempt 3's turn-on with CKNC trimmed. What an eighth attempt needs
first is an estimate that holds on the drawing: coupling per net pair from the router's tracks,
and the analog nodes (A, B, GPC, GNC, VBPC, VBNC) on tracks of their own, shielded from the logic
nets, so that the sizing and the extraction see the same nodes.
