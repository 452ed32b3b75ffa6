# Layout of the SKY130 pump

The whole `chargepump` is drawn by `hoglet layout` (hoglet/layout/) from the sizing record,
designs/sky130/sizing.json, with the same device list and sizes as the schematic
(designs/sky130/chargepump.spice): every finger as rendered there, own device drawing on
klayout.db, no kit PCell or macro. `make layout` writes build/sky130/chargepump.gds, the two source
arrays cp_psrc and cp_nsrc as cells of their own, and build/sky130/layout.txt (each cell's place
and area).

![the block](chargepump_sky130.png)

`make plot` (KLayout's view with the kit's layer colours, 1200 px wide, 104 kB).

## Floorplan

Five rows of one height each, wired over the cells (issue 15's compact floorplan). From the top:

| row | cells, left to right | height, um |
|---|---|---|
| 1 | kick_up, kick_dn, logic_p with side_p and a PMOS filler | 11.32 |
| 2 | logic_n with side_n and an NMOS filler | 12.64 |
| 3 | cp_psrc (MP with MPR) | 6.83 |
| 4 | cp_nsrc (MN with MNR and MNI) | 6.90 |
| 5 | bias_p and a PMOS filler, bias_n and an NMOS filler | 8.02 |

The logic's PMOS row stands over its NMOS row, so the delay and inverter nets stay inside two
rows; side_p (MPC, MPCR, SW1P, SW2P, SPCU, the pass gates MGPU, MGPP, MGNP) and side_n (MNC, MNCR,
MNCI, SW1N, SW2N, SPCD, MGPN, MGND, MGNN) follow the logic they are driven by. The two arrays lie
one over the other across the block's width, each one row of two-finger units. The decoupling
and reservoir capacitors have no cell of their own: their fingers fill what each row leaves to
the block's width (the fillers, hoglet/layout/floorplan.py). One guard ring encloses each run of
like cells in a row (an n-tap ring on VDD, a p-tap ring on VSS); the kick capacitors' rings are on
their n-wells' drivers UPK and DNK.

Every cell brings its nets up as met2 straps over its whole height, so a met3 track anywhere in a
row's band crosses every strap of the row. A net gets one met3 track in each row where it has
straps and one met4 vertical joining its rows; the six ports run their verticals on to the
block's top edge, where their met4 pins sit. The arrays and cells use met1 and met2 only, so the
tracks pass over them. Tracks used of those held, row 1 to 5: 14/17, 19/19, 4/10, 5/10, 11/12.

The sizing draws nothing but measures the same cells: every cell's outline is computed from its
devices' fingers by the generator's own geometry (hoglet/layout/cells.py), `hoglet size` tries the
floorplan's templates and array row counts and records the least in sizing.json (area_um2), and
`hoglet layout` draws the recorded plan. `hoglet size` says on screen when the estimate is over the
area row.

| cell | devices | drawn area, um2 |
|---|---|---|
| kick_up | CKP, CKPC (n-well on UPK) | 86 |
| kick_dn | CKN, CKNC (n-well on DNK) | 93 |
| logic_p, side_p, PMOS filler | the logic's PMOS, the up side's cascodes and switches, CDBRS fingers | 1027 |
| logic_n, side_n, NMOS filler | the logic's NMOS, the down side's cascodes and switches; CDARS, CDAR, CDVBNC, CDVBP fingers | 1374 |
| cp_psrc | MP, MPR | 798 |
| cp_nsrc | MN, MNR, MNI | 798 |
| bias_p, PMOS filler | MBPS, MBPC, MPKS, MPCD, MBT2, MBP1, MBP2, MBL1, MBL2, the buffer's PMOS; CDBRS, CDBR, CDVBN fingers | 674 |
| bias_n, NMOS filler | the NMOS bias and buffer devices; CDVBPC fingers | 380 |
| between cells and rows | | 500 |
| chargepump | 100.19 x 57.19 um | 5730 |

From build/sky130/layout.txt of `make layout` on the commit of this record. The sizing record
(designs/sky130/sizing.json, area_um2) gives 5729.9 um2 for the same plan. The block is 2.6 times
smaller than the first drawing (14910 um2 at c10afb1), mostly by the routing channel (2803 um2)
and the dummy rows (32 of the arrays' 50 units) it no longer has, one ring a row segment in
place of one a cell, and rows of one height.

## Source arrays

Each array holds its devices in two-finger units (source, gate, shared drain, gate, source),
common-centroid, with a one-finger dummy at each row end tied to the ring on li and no dummy rows.
Met1 buses over each row join a device's sources and drains; met2 straps at the array's sides run
its whole height. The drain buses span only the units that need them, since A and B are the
pump's central capacitance budget.

| array | devices | fingers | pattern | width x height, um | drain diffusion of the output device |
|---|---|---|---|---|---|
| cp_psrc | MP, MPR (W 62.76 um, L 3 um) | 12 each | DABBAABBAABBAD | 99.68 x 8.01 | 9.10 um2, 3.48 um |
| cp_nsrc | MN, MNR, MNI (W 21.2 um, L 6 um) | 4 each | DABCCBAD | 100.15 x 7.97 | 3.07 um2, 1.16 um |

The centroids of all devices of an array coincide (offset 0 nm; tests/test_array.py draws both at
one and two rows). A finger too narrow for every bus over its diffusion gets a channel below its
diffusion where the contact columns run on: the 1 uA points of the sizing's grid draw that way.

## Guard rings

`make check-rings` checks on the GDS that every gate lies in a closed ring hole of the right tap
type and that each ring is on its rail, the kick capacitors' wells on their drivers
(hoglet/layout/guard_ring.py, tests/test_guard_ring.py).

## Wiring

The sizing record carries each net's wiring capacitance on the plan it records
(predictions.wiring_ff in designs/sky130/sizing.json, hoglet/layout/wiring.py): the met2 straps
each cell brings out for the net, its met3 tracks and its met4 verticals, at 0.19, 0.42 and
0.66 fF/um, plus 0.4 fF a net. The coefficients were fitted to Magic's extraction of 7fbae18.
The turn-on is not yet sized with it: every figure of the sizing is still read without wiring.
`make check-wiring` (in CI, after the sign-off run) holds the estimate against the sign-off's
extraction, every capacitor on a net counted (a coupling on both its nets): each of the 21
turn-on nets within 40 % and their sum within 25 %, so a factor of 2 either way fails. On the
block of this record:

| nets | estimated, fF | extracted, fF |
|---|---|---|
| UPB, UPX1, UPX, UPS1 | 53.1, 22.8, 29.6, 30.5 | 51.7, 19.1, 26.0, 28.1 |
| DNB, DNX1, DND, DNS1, DNS2 | 45.3, 23.5, 26.5, 23.4, 31.6 | 53.7, 21.6, 22.6, 19.7, 28.3 |
| SPG, SNG, PCUB, PCD | 27.5, 27.0, 38.0, 25.7 | 22.7, 22.8, 31.0, 25.4 |
| UPK, DNK | 25.0, 29.0 | 33.4, 41.9 |
| GPC, GNC | 18.7, 27.8 | 27.4, 26.9 |
| A, B, PS, NS | 60.4, 60.8, 33.6, 23.8 | 55.5, 54.1, 37.6, 26.9 |

The worst are GPC (-32 %) and DNK (-31 %): the estimate leaves out the wiring inside a cell.

`make prelayout` runs the charge benches at tt on the schematic with each net's estimated wiring
as a capacitor to VSS (hoglet/prelayout.py; a check before drawing, never a sign-off: its
capacitors are ideal). On the sizing of this record it reads what the extraction reads (schematic:
`signoff sim signoff/chargepump_sky130.toml charge charge_small --corner tt --schematic --samples 0`;
extraction: the sign-off run of doc/layout.md's After extraction):

| figure at tt | schematic | schematic with the wiring estimate (`make prelayout`) | extraction |
|---|---|---|---|
| net_charge, fC | 1.77 | 1.87 | 1.74 |
| phase_gain, % | 7.65 | 87.9 | 93.3 |
| phase_gain_small, % | 7.84 | 81.9 | 87.2 |
| supply current, uA | 19.5 | 22.7 | 23.5 |

So the dead zone is visible before layout; the make target exits 1 while the rows it reads miss,
and it is not part of CI.

## Design changes measured for the compact block

Each change was measured on the schematic at c10afb1 (`signoff sim` of scratch configurations, one
per variant, fixed seeds; runs in a scratch clone, not kept) and kept or dropped on its figures at
tt and the worst corner.

| change | figures | verdict |
|---|---|---|
| CDAR and CDBR from about 1 pF (nf 10) to nf 2 at the same finger, 0.2 pF | tt: net charge 0.595 against 0.688 fC, phase gain 7.43 against 5.76 %, small steps 7.82 against 6.03 %; ss_cold: net charge 0.604 against 0.538 fC; iout and powerup unchanged to the digit; removing both gave 9.44 % at tt | kept (DECAP_REPLICA_F); saves 205 um2 of gate |
| replica branch MPR, MPCR, MNCR, MNR, SPR, SNR at half width | 60 samples, same seeds: sigma 1.117 / 1.310 / 1.330 % at tt / ss_cold / ff_cold against 0.928 / 1.087 / 1.104 % (ratio 1.20, sqrt 1.5 by Pelgrom); supply current 14.5 against 19.5 uA at tt | dropped: over the 1.3 % bar at both cold corners |
| MNI, MNCI, SNI at half width | pump current 20.02 / 20.03 uA at tt (MN mirrors iref by the ratio of W/L); at the same W/L with half L, 11.84 uA | dropped: MNI shrinks only with iref or MN |
| reservoirs CDARS, CDBRS in fingers of 10 um (against 5 to 7) | a unit's lanes and gate bar take 13 % of a 10 um finger against 23 % of 5 um; 3.2 pF kept | kept (RESERVOIR_FINGER_MAX_UM) |
| MIM capacitance (cap_mim_m3_1) over the arrays | the kit's KLayout deck flags capm that straddles nwell, diff, tap, poly, li or met1 (capm.10), so a MIM plate can lie over no array or MOS capacitor, whose fingers are edges of diff and poly | not drawn |
| CKNC at 0.65 of the charge GNC draws (KICK_NC_TRIM) | after extraction, worst net charge read at cycle 4: 2.40 fC at full size (fs_hot, vlo), 2.14 at 0.75, 2.03 at 0.65, 2.21 at 0.5 (sf_hot, vhi); 2.15 fC at 0.65 read at cycle 8 | kept: doc/turn-on-study.md |

## Sign-off

`signoff run signoff/chargepump_sky130.toml` checks the block and both arrays: drc (KLayout's
deck and Magic's full rules), lvs (Magic's flat extraction against designs/sky130/chargepump.spice
by netgen: 91 devices and 6 ports match after parallel fingers are merged and shorted dummies
dropped) and pex pass for all three. Every row is read on Magic's extraction of the block with
wiring capacitance (parasitics "c"): 209 transistors, 735 capacitors, 1475 fF of wiring.

With wiring resistance as well (parasitics "rc") the compact block's netlist holds 8236 resistors
(0.02 ohm to 641 Gohm) and 2813 capacitors, the same 1475 fF. The benches at tt on both, from a
clean clone of c7e0f85 (`signoff sim` of a scratch configuration with "rc", one corner, no
samples; the RC charge decks run by ngspice from copies, see below):

| figure | C extraction | RC extraction |
|---|---|---|
| iup_mid_ua / idn_mid_ua | 9.9978 / 10.0038 | 9.9654 / 10.0059 |
| mismatch_mid_pct / mismatch_max_pct | -0.060 / 0.223 | -0.405 / 0.560 |
| ipump_dev_max_pct | 0.161 | 0.154 |
| rout_up_mohm / rout_dn_mohm | 112.1 / 63.4 | 118.2 / 69.4 |
| qnet_lo_fc / qnet_mid_fc / qnet_hi_fc | -1.739 / -0.041 / 1.621 | -1.439 / -0.057 / 1.151 |
| qgain_err_max_pct | 93.3 | 90.2 |
| qgain_small_err_max_pct | 87.2 | 83.1 |
| qdrift_max_fc | 0.091 (0.075 without KLU) | 0.084 |
| idd_avg_ua | 23.51 | 23.61 |
| CPU time of iout / charge / charge_small | 3.1 / 67 / 17 s | 31 / 2469 / 694 s |

The wires' resistance moves the up current by 0.3 % and the mismatch at mid-window by 0.35
points, inside the rows; net charge falls by 0.3 to 0.5 fC and the dead zone stays. Every row met
on C is met on RC, and phase_gain and phase_gain_small miss on both. Under `signoff sim` the RC
charge and charge_small decks stop at the start with "timestep too small" (at IBIAS and at ib):
the deck's KLU solver fails on this netlist, whose resistances span about 13 decades, while the
default solver runs it to the end. The figures above come from copies of the decks with `klu`
dropped from `.options`. That costs 25 to 36 times the C run's CPU time, so a sign-off on RC
(six corners and 90 samples) does not fit CI's budget, and the block stays signed off on C
(signoff/pending, hoglet:miss:extraction/sky130_rc).

## After extraction

The rows on the schematic at tt (`signoff sim ... --schematic` at c10afb1) and on the extracted
compact block at every corner (`signoff run signoff/chargepump_sky130.toml` on the working tree of
the commit of this record, the charge bench of eight locked cycles (doc/benches.md); the first
drawing's figures from `.ci/run` on a clean clone of c10afb1, four locked cycles):

| row | limit | schematic, tt | first drawing, six corners | compact block, six corners | state |
|---|---|---|---|---|---|
| pump_current_up, uA | 9 to 11 | 9.998 | 9.991 to 10.001 | 9.991 to 10.001 | met |
| pump_current_down, uA | 9 to 11 | 10.004 | 10.003 to 10.005 | 10.003 to 10.005 | met |
| mismatch_window, % | 2 | 0.221 | 0.209 to 0.336 | 0.210 to 0.336 | met |
| mismatch_sigma, % (30 samples, tt, ss_cold, ff_cold) | 1.5 | 0.932 | 0.797 to 0.942 | 0.944 to 1.115 | met |
| current_window, % | 5 | 0.161 | 0.162 to 0.206 | 0.161 to 0.206 | met |
| net_charge, fC | 3 | 0.69 | 1.05 to 1.90 | 1.31 to 2.15 | met |
| case-2 goal, fC (net charge + 0.6 fC per % of sigma) | 3 | | 2.46 | 2.82 | met |
| phase_gain, % | 20 | 5.76 | 91.8 to 97.1 | 90.9 to 96.3 | missed |
| phase_gain_small, % | 20 | 6.03 | 89.9 to 99.2 | 82.3 to 93.6 | missed |
| charge_settled, fC | 0.1 | 0.040 | 0.0007 to 999 | 0.037 to 0.144 (sf_hot) | missed |
| leakage, nA (85 C) | 1 | not run | 0.089 to 0.095 | 0.062 to 0.068 | met |
| startup, uA | 9 | 9.998 | 9.991 to 10.001 | 9.991 to 10.001 | met |
| startup_mismatch, uA (90 samples) | 9 | not run | 9.780 to 10.038 | 9.773 to 10.088 | met |
| area, um2 | 6000 | | 14910 | 5730 | met |
| supply_current, uA (stretch) | 15 | 19.5 | 24.4 to 25.4 | 23.2 to 24.3 | missed, printed |

The mismatch sigma's rise (0.80-0.94 % to 0.94-1.11 %) is a different draw rather than a weaker
pair: the arrays keep their devices, and 60 samples of the first drawing's schematic read 0.928 /
1.087 / 1.104 % at tt / ss_cold / ff_cold. The turn-on rows still miss on the compact block; the
probes below ran on the first drawing.

The DC rows hold: the arrays' wiring leaves the mirrors alone. The turn-on does not. On the
extracted pump a 1 ns lead adds 0.3 to 0.8 fC where it should add 10 fC, and a 0.2 ns lead 0.1 to
0.2 fC: the sides conduct far less than iref through the short pulses. At tt the switch gate SPG
falls 0.8 ns after UP against 0.3 ns on the schematic, NS (the down source) 1.5 ns after DN
against 0.4 ns, and the cascode gates GPC and GNC settle 70 to 100 mV short of their on-levels
through the pulse. Probes on the tt netlist with the wiring capacitors of some nets removed
(the charge bench as signoff writes it, run by hand in a folder each):

| wiring capacitance removed | nets | phase_gain, % (gup lo / mid / hi, gdn lo / mid / hi) | net charge, fC | idd_avg_ua |
|---|---|---|---|---|
| none | | 93.8 / 86.7 / 73.9, 67.4 / 74.1 / 80.0 | -1.63 / -0.48 / 0.70 | 24.6 |
| logic | UPB, UPX1, UPX, UPS1, DNB, DNX1, DND, DNS1, DNS2 | 34.0 / 22.0 / 13.0, 12.0 / 10.0 / 10.7 | -9.16 / -5.31 / -0.93 | 21.7 |
| switch drivers | SPG, SNG, UPK, DNK, PCUB, PCD, NAUX, NODX | 89.1 / 83.2 / 70.7, 67.4 / 74.0 / 78.6 | -1.67 / -0.28 / 1.16 | 21.7 |
| cascode gates | GPC, GNC | 81.3 / 66.5 / 52.0, 34.3 / 42.5 / 52.1 | -2.39 / -0.34 / 1.60 | 24.2 |
| logic, switch drivers and cascode gates | the three sets and UP, DN | 19.3 / 15.9 / 12.5, 12.2 / 12.4 / 12.8 | -4.41 / -1.18 / 1.97 | 19.5 |
| bias | VBP, VBPC, VBNC, IBIAS, ARS, BRS, AR, BR, VBUF and the buffer's inner nets | 91.6 / 83.8 / 71.1, 68.2 / 73.2 / 77.1 | -0.88 / 0.25 / 1.46 | 24.0 |
| source nodes | A, B, PS, NS and the replica's | 77.0 / 72.9 / 69.8, 69.7 / 70.0 / 72.0 | -0.44 / -0.17 / 0.32 | 24.4 |

The parasitic that moves phase_gain, phase_gain_small and the supply current is the wiring
capacitance of the logic's nets (18 to 58 fF each, routed along the channel from the logic
cells at the left end to the switches and cascodes), with the cascode gates' 45 and 40 fF second.
The logic's delay stages are inverters of W 0.42 and 0.84 um at L 1 um
(designs/sky130/chargepump.spice), and hoglet/sizing.py counts no wiring capacitance on any net.
The probes ran on the eight-cycle charge deck before its leading pulses were written out as PWL
and at a 1 ns step; the row with nothing removed agrees with the CI run's tt figures within 0.01
points and 0.002 fC. The compact block keeps the logic beside the switches, and the probes of
this section were not repeated on it; sizing the delay stages with the wiring in their load is
the next issue's (doc/turn-on-study.md).
