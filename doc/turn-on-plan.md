# The pump after the turn-on redesign: plan

This is the design we build for the pump's turn-on (attempt 3 of doc/turn-on-study.md and later).
Each side must reach its current within about 1 ns of its edge, alike on both sides, at every OUT
and corner, so that net charge in lock stays within 3 fC and a phase error of 0.1 ns already gives
its charge. The topology of the plan's figure stays: source switches SP and SN, sources MP and MN,
cascodes MPC and MNC with gates switched to the rail when off, SW1 and SW2 to the buffer, and the
pre-charge of A and B at turn-on. This text was reviewed once by a reviewer who had only the
requirements and the first version of this plan; the review's fourteen findings are in
doc/design_review.rst (P1 to P14) and are folded in below.

Hand figures are SKY130 at tt and 27 C, from the gm/ID tables (`hoglet lookup`) and the Pelgrom fit
(AVT 4.68 mV um nfet, 8.22 mV um pfet), corrected where the review's test circuits (the plan's
devices with ideal bias sources, all six corners) measured otherwise. They are what we size with and
what the transients of the turn-on issue are held against.

## What changes

| part | today (3ce13b6) | plan | why |
|---|---|---|---|
| MBPS, the VBNC diode's feed | the VBPC diode's twin (done) | unchanged | no bias loop with a zero-current state |
| MP, MPR | 84.24 / 4 um, 337 um2 of gate | L 3 um at gm/ID 12, about 47 um wide | gate charge sets the up side's turn-on |
| MN, MNR, MNI | 17.28 / 4 um | L 4 um at gm/ID 12, about 14 um wide | keeps its pair sigma (0.75 %) |
| SP, SPR | 3.36 / 0.15 um | sized so Ron(SP) x Cgs(MP) is under 0.15 ns: about 13 um on SKY130, with its own driver stage | PS rested 0.264 V low and took 1.15 ns to settle through 3.36 um (P1) |
| SN, SNR, SNI | 0.78 / 0.15 um | the same rule against Cgs(MN): about 3 um | their VT mismatch was about 0.35 % of the sigma; NS must settle as fast as PS |
| MPC, MPCR; MNC, MNCR, MNCI | L 0.5 um | L 0.5 um; MNC at gm/ID near 20, which lowers VBNC by about 60 mV | on-level travel 8 and 10 mV over the window; GNC's pass gate needs drive (P3) |
| pre-charge sources | AR and BR with 1 pF each | reservoir capacitors on AR and BR sized from the droop budget below, and a compensation capacitor CQ for what is left linear in OUT | AR and BR alone collapse at vlo (P2) |
| kick capacitors CKP, CKN | none | PMOS capacitors, well driven, on VBP (from an own inverter of UP) and on VBN (IBIAS, from DN through a fast buffer), sized by the measured kick | cancel what PS and NS push through Cgs of MP and MN |
| MGPN, MGNN (cascode-gate pass gates) | 0.42 um | sized so GPC and GNC settle within 10 mV in 0.3 ns at ss_cold: about 1 um and 5 um on SKY130 | P3, P14 |
| pre-charge windows | about 2.9 ns (delay inverters at L 2 um) | about 0.7 ns at tt (0.56 to 0.87 ns over the corners) from inverters at L 1 um | a window as long as the pulse sends the current into the reservoir |
| tables | L 0.15 to 8 um | add L 3 and 6 um | the PMOS pair needs a length between 2 um (1.25 %) and 4 um (0.62 %) |
| tpulse | 1.5 ns | 2 ns | longer than each side's turn-on at every corner, short against case 2 of the second review |

The description stays one kit-free ChargePump in hoglet/pump.py, and every new size is a role
chosen by hoglet/sizing.py from the tables, on both kits. The current path is IBIAS into MNI (the
input diode), MNR copies it into the series replica stack (MPR, MPCR, MNCR, MNR), MP copies MPR and
MN copies MNI. So Iup / Idn = (MNR / MN) x (MP / MPR): MNI cancels, and the matched arrays pair MN
with MNR and MP with MPR (P13). The replica's drains are its own stack, not VBUF.

## Timing at each edge

UP rises at t = 0 (DN alike, with DNB, SN, SW2, GNC, PCD, BR and CKN):

| t | what moves | effect |
|---|---|---|
| 0 to 40 ps | IU and its driver: UPB falls | SP closes; SW1 opens (A leaves VBUF); MGPU opens and MGPN closes, so GPC falls from VDD toward VBPC |
| 0 to 40 ps | the kick inverter's output UPK falls | CKP pulls VBP down by the charge that PS pushes up, faster than PS (P8): the residue is budgeted |
| 0 to the window's end | PCUB low (NAND of UP and UPX) | SPCU joins A to the reservoir on AR; A goes from VBUF (near OUT) to A_on |
| 0 to 0.15 ns | PS rises from about VBP + VT - 0.1 V to VDD - 10 mV through SP | MP's current rises; Cgs(MP) pushes 110 fC into VBP, met by CKP |
| 0 to 0.3 ns | GPC within 10 mV of VBPC | MPC conducts; current reaches OUT |
| about 0.7 ns | PCUB high, SPCU opens | A is held by MP and MPC alone |
| tpulse | UP falls: UPB rises, UPK rises | SP opens and PS falls (MP's tail charges A); MGPU pulls GPC to VDD, MPC turns off; SW1 joins A to VBUF |

In lock both sides rise together and fall together, so each term below must match its twin on the
other side, not only be small. The charge bench gets a per-side turn-on time (edge to 90 % of the
side's current, each side alone) so this table is held against the transients.

## Turn-on budget per mechanism and side

Net charge is the up side's delivered charge less the down side's. Each term is the charge a side
loses or gains at one edge pair, with its hand figure and what is left after its cure.

| term | up side | down side | cure, and what is left |
|---|---|---|---|
| source kick into the bias node | Cgs(MP) x dV(PS) = 0.42 pF effective x 0.264 V = 110 fC (P8) | 56 fC (52 to 61 over the corners) | CKP, CKN: a well-driven PMOS capacitor puts 7.53 fC per um2 on the bias node, flat within 0.4 % over the corners, so CKP is about 14.6 um2 and CKN about 7.4 um2. The residue is -6 to +2 % over the corners; on OUT it is about gm x tpulse / C(bias node) = 0.16 fC per fC of residue, under 1 fC a side |
| node A (B) swing | the reservoir gives C_A (A_on - OUT): 88 / 71 / 51 fC at vlo / mid / hi, C_A = 114 fF (P7) | C_B = 80 fF, about 60 fC at vhi | each fC that the reservoir gives lowers it by 1 fC / C_res, and MP makes up C_A x that droop: the term is C_A^2 (A_on - OUT) / C_res, linear in OUT. With C_res = 5 pF it is 2.9 fC over the window for the up side; CQ returns C_Q (V_M - OUT) to OUT each cycle and cancels the linear part (C_Q near C_A^2 / C_res + C_B^2 / C_res, about 4 fF). Left: the corner spread of the slope, about 1 fC |
| on-level travel | A_on moves 8 mV over the window (L 0.5 um) | B_on moves 10 mV | 114 fF x 8 mV + 80 fF x 10 mV = 1.7 fC; it adds to the line above, and CQ takes the sum |
| channel charge of MP (MN) | 79 fC, drawn from PS in saturation | 47 fC from NS | the kit's cards give the drain 40 % of a forming channel, about 30 fC into A, which the reservoir supplies inside the window. Left: the reservoir's droop, in the line above |
| cascode gate switching | GPC draws 35 fC from VBPC (32 to 41 over the corners, P9) | GNC draws 9.6 fC from VBNC | from the bias node, not OUT. VBPC has 1.3 pF of gates and 0.2 pF of decoupling, so 35 fC lifts it 23 mV for 70 ns; an anti-phase capacitor sized from the measured 35 fC (P9) goes in only if the measured turn-on shows it |
| cascode turn-on delay | GPC within 10 mV of VBPC in 0.5 ns with a 1 um MGPN at tt (P14) | MGNN passes VBNC with 0.41 uA/um at ss_cold (P3) | MGPN sized for 0.3 ns at ss_cold; VBNC about 60 mV lower (MNC at gm/ID 20) and MGNN about 5 um. Left: the sides' turn-on times matched at ss_cold and ff_cold, not only at tt |
| source switch injection | SP: about 12 fC into PS at 13 um | SN: about 4 fC into NS | lands on PS (NS), supplied from VDD (VSS). Left: 0 |
| pre-charge switch | SPCU opening: half its channel charge plus feedthrough into A, about 2 fC | SPCD about 1 fC | SPCU and SPCD sized for equal channel charge. Left under 0.5 fC |
| turn-off tail and VBUF | the up side puts 114 fC into VBUF at turn-off | the down side takes 66 fC | they leave 20 to 76 fC on VBUF in lock (P10), returned by the buffer's 1 uA tails in 20 to 80 ns, before the next edge; A and B are pre-charged at the next turn-on whatever VBUF holds. Left: the buffer input pair's coupling to OUT, under 0.3 fC |
| current mismatch over the pulse | sigma 1.2 % x 10 uA x 2.3 ns = 0.28 fC per sigma | | case 2 allows abs(qnet) up to 2.2 fC |

The terms that matter for net charge are the left-overs: the kicks' residue, the slope left after
CQ, the pre-charge switches and the tails, each matched between sides. Their sum must stay under
2.2 fC at every corner and OUT. The reservoirs cost area: 5 pF a side is about 660 um2 of MOS gate
on SKY130, so two are about a quarter of the area row; the sizing shows whether they fit, and a
smaller reservoir with a larger CQ is the fallback.

## Sigma budget

sigma of a pair's current ratio = sqrt((gm/ID x AVT)^2 + Abeta^2) / sqrt(W L), with gm/ID read at
the corner where it is highest. The review measured gm/ID 12 at tt but 14.3 to 14.5 at ss_cold and
ff_cold, which lifts a tt-sized 1.13 % to 1.35 % (P6). A 30-sample estimate of 1.35 % reads over
1.5 % with about 19 % chance at each cold corner, so the sizing aims at 1.2 % at the coldest corner:

| pair | size | sigma at tt | sigma cold |
|---|---|---|---|
| MP / MPR | L 3 um, about 47 um at tt's gm/ID 12 | 0.83 % | 0.99 % |
| MN / MNR | L 4 um, about 14 um | 0.75 % | 0.91 % |
| SN / SNR, SP / SPR | about 3 and 13 um | under 0.1 % together | |
| all | | 1.13 % | 1.35 %, aim 1.2 % |

Meeting 1.2 % at the cold corners needs about 27 % more gate area on the pairs, which costs turn-on
speed (Cgs of MP and MN); the sizing makes that trade with the per-side turn-on time above.

## Headroom at the window ends

At vhi the up stack has VDD - vhi = 0.35 V for SP, MP and MPC: 10 mV + VDSAT(MP) 0.168 V (gm/ID 12)
+ VDSAT(MPC) 0.134 V (gm/ID 15) = 0.312 V, 38 mV of margin. The review found every device above the
card's vdsat at every corner (P2 of the review, current deviation at most 0.43 %). At vlo the down
stack has the same 0.35 V.

## SG13G2

SG13G2 has 1.2 V and 0.3 V of headroom a side, so the SKY130 sums do not carry over (P4, P5):

- 10 mV + 0.168 V + 0.134 V = 0.312 V is more than 0.3 V. The sources go to gm/ID 16 to 18 and the
  cascodes near 20 (vdss about 0.12 to 0.13 V), and sigma is regained with length (the PMOS pair
  is better matched there: 0.55 % at L 2 um, gm/ID 12).
- MGPN passes VBPC (0.51 to 0.61 V) with 1.2 V on its gate: 0.6 to 0.7 V of drive before body
  effect. It must be about 5 um, or the pass gate's PMOS half made useful.
- The down side's on-level travels 19 to 32 mV over the 0.6 V window (8 to 14 mV on SKY130), which
  alone gave 3.9 to 4.2 fC of slope in the review's test circuit. The down cascode takes a longer L
  or a higher gm/ID, and CQ is sized for the SG13G2 slope.

## Corners

- ss_cold: PS swings 0.218 V (0.264 V at tt); the kick capacitors' charge is flat over the corners,
  so the residue moves by that share. GNC's pass gate is the slow path (above).
- ff_cold: the fastest corner; the highest gm/ID for sigma.
- hot corners: leakage of the rail-switched cascodes (0.010 to 0.013 nA today); nothing new reaches
  OUT.

## Start-up

Done in the start-up issue: the cascode biases are fed forward from IBIAS (MBNS, the VBPC diode,
MBPS, the VBNC diode), so no bias loop holds a zero-current state. The powerup bench checks it with
a reference that cannot pull IBIAS above VDD, after fast and slow supply ramps, at every corner and
on 30 mismatch samples at tt, ss_cold and ff_cold. The reservoirs and the buffer start with the rest
of the bias, since every branch hangs on IBIAS.

## Supply current

The supply_current stretch row (15 uA) was missed at the hot corners already (15.2 to 15.7 uA). The
kick drivers add about C x VDD x fref = 0.2 pF x 1.8 V x 4.6 MHz = 1.7 uA a side, the wider SP's
driver and the pre-charge draw add more, so the review expects 19 to 20 uA (P12). The sizing predicts
idd_avg_ua line by line; the stretch row stays printed and missed unless the bias branches can run
at a smaller fraction of iref.

## Models

The SKY130 cards run quasi-static (trnqsmod = 0, xpart = 0). With the non-quasi-static model on MP and
MN the review's test circuit delivered half the down side's charge in 2 ns (P11). The rows are judged
on the kit's cards, so this does not decide a row, but we run the charge bench once with the
non-quasi-static model on the switched sources, for information, and prefer a design whose result
does not move.
