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

Two rows of guarded cells face a routing channel. The upper row holds the PMOS side from the
left: the up logic, the up switches, the MP array, the up cascodes; the lower row the same for the
NMOS side, so that the two arrays sit over one another with their switches and cascodes beside
them and nodes A and B stay short. The bias, buffer, kick capacitors, decoupling and reservoirs
follow in whichever row is shorter. Every net of the channel runs on its own met3 track (nets whose
spans do not overlap share one); upper pins drop to their track on met2, lower pins climb on met4,
so any pin order routes. The six ports are met3 pins at the block's left edge.

| cell | row | devices | width x height, um | area, um2 |
|---|---|---|---|---|
| logic_p | upper | the logic's PMOS (13 inverters, the pre-charge gates) | 22.00 x 33.06 | 727 |
| switch_p | upper | SP, SPR, MGPU, MGPP, MGNP, SW1P, SW2P, SPCU | 14.48 x 34.62 | 501 |
| cp_psrc | upper | MP with MPR | 50.80 x 35.59 | 1808 |
| cascode_p | upper | MPC, MPCR | 6.94 x 21.32 | 148 |
| reservoir_p | upper | CDBRS | 28.06 x 26.27 | 737 |
| decap_n | upper | CDVBNC, CDVBP, CDVBPC, CDAR | 21.16 x 25.23 | 534 |
| bias_n | upper | MBNC, MBNS, MNKS, MNCD, MBT1, MBN1, MBN2, MBL3, MBL4 | 21.13 x 28.90 | 611 |
| kick_dn | upper | CKN, CKNC (n-well on DNK) | 5.17 x 14.36 | 74 |
| kick_up | upper | CKP, CKPC (n-well on UPK) | 5.16 x 16.83 | 87 |
| logic_n | lower | the logic's NMOS | 21.48 x 28.21 | 606 |
| switch_n | lower | SN, SNR, SNI, MGPN, MGND, MGNN, SW1N, SW2N, SPCD | 15.87 x 17.34 | 275 |
| cp_nsrc | lower | MN with MNR and MNI | 75.02 x 29.18 | 2189 |
| cascode_n | lower | MNC, MNCR, MNCI | 7.37 x 23.36 | 172 |
| reservoir_n | lower | CDARS | 25.66 x 26.45 | 679 |
| bias_p | lower | MBPS, MBPC, MPKS, MPCD, MBT2, MBP1, MBP2, MBL1, MBL2 | 16.85 x 27.96 | 471 |
| decap_p | lower | CDVBN, CDBR | 15.12 x 26.27 | 397 |
| channel | | 21 met3 tracks | 186.90 x 15.00 | 2803 |
| chargepump | | | 186.90 x 79.78 | 14910 |

From build/sky130/layout.txt of `make layout`.

## Source arrays

Each array holds its devices in two-finger units (source, gate, shared drain, gate, source),
common-centroid, in a frame of dummy units: a dummy row above and below and a dummy at each row
end, every dummy tied to the ring on li. Met1 buses over each row join a device's sources and
drains; met2 straps at the array's sides join the rows and run down to the pin edge. The drain
buses span only the units that need them, since A and B are the pump's central capacitance
budget. The centroids of all devices of an array coincide (offset 0 nm).

| array | devices | fingers | pattern (dummy rows left out) | width x height, um | drain diffusion of the output device |
|---|---|---|---|---|---|
| cp_psrc | MP, MPR (W 62.76 um, L 3 um) | 12 each | DABBAD / DBAABD / DABBAD | 50.80 x 35.59 | 9.10 um2, 3.48 um |
| cp_nsrc | MN, MNR, MNI (W 21.2 um, L 6 um) | 4 each | DABCD / DCBAD | 75.02 x 29.18 | 3.07 um2, 1.16 um |

A finger too narrow for every bus over its diffusion (three devices need six buses) gets a channel
below its diffusion where the contact columns run on: the 1 uA points of the sizing's grid draw
that way. Those arrays were drawn once from grid_1u_narrow's sizes and passed signoff's drc and
lvs in a scratch configuration; CI draws only the 10 uA pump.

## Guard rings

Every cell sits in its own closed ring: an n-tap ring on VDD round the PMOS cells, a p-tap ring on
VSS round the NMOS cells. The two arrays have rings of their own (cp_psrc n-tap on VDD, cp_nsrc
p-tap on VSS), with tap strips across the array where the rows would lie more than the latch-up
span from a tap. The kick capacitors CKP and CKN are PMOS capacitors whose n-wells are their
driven plates (UPK, DNK), so their rings are n-taps on those nets. `make check-rings` checks on
the GDS that every gate lies in a closed ring hole of the right tap type and that each ring is on
its rail (hoglet/layout/guard_ring.py, tests/test_guard_ring.py).

## Area by group

| group | sizing's estimate, um2 | drawn, um2 |
|---|---|---|
| matched sources (cp_psrc, cp_nsrc) | 3997.5 | 3997 |
| cascodes | 207.6 | 320 |
| switches, pass gates and logic | 299.5 | 2109 |
| buffer, bias and keepers | 352.1 | 1082 |
| kick capacitors | 89.5 | 161 |
| decoupling | 794.7 | 931 |
| reservoirs | 1813.9 | 1416 |
| rings and routing | 2266.4 | 2803 (channel) + 2091 (gaps and the rows' unequal heights) |
| total | 9821.2 | 14910 |

The estimate is designs/sky130/sizing.json (area_um2), whose source arrays are drawn by the same
generator. The logic and switch cells take seven times their estimate: the generator gives every
device a column of its own with a met2 strap a net, sized for strap pitch rather than gate area,
and every cell a ring. The block is 2.5 times the specification's 6000 um2; the sizing's own
estimate was already 1.6 times it (signoff/pending, chargepump_sky130:spec:area).

## Sign-off

`signoff run signoff/chargepump_sky130.toml` checks the block and both arrays: drc (KLayout's
deck and Magic's full rules), lvs (Magic's flat extraction against designs/sky130/chargepump.spice
by netgen: 97 devices and 45 nets after parallel fingers are merged and shorted dummies dropped)
and pex pass for all three. Every row is read on Magic's extraction of the block with wiring
capacitance (parasitics "c"): 305 transistors, 621 capacitors. With wiring resistance as well
("rc", about 9,600 resistors) an iout run took 33 CPU-s against 5.3, too dear for CI's budget;
the two at tt (`signoff sim` of a scratch configuration, one corner, no samples):

| figure | C extraction | RC extraction |
|---|---|---|
| iup_mid_ua / idn_mid_ua | 9.9978 / 10.004 | 10.011 / 10.023 |
| mismatch_mid_pct / mismatch_max_pct | -0.0607 / 0.2236 | -0.1154 / 0.2712 |
| ipump_dev_max_pct | 0.1615 | 0.1567 |
| rout_up_mohm / rout_dn_mohm | 112.3 / 63.5 | 117.4 / 68.7 |
| ileak_max_na (85 C) | 0.0902 | 0.0903 |
| istart_min_ua | 9.9978 | 10.011 |

The wires' resistance moves the currents by 0.13 % and the mismatch at mid-window by 0.055
points, far inside the rows. An RC run of the charge bench's first short form stopped at t = 0
with too small a time step at IBIAS; the committed form was not run on RC (signoff/pending,
hoglet:miss:extraction/sky130_rc).

## After extraction

The rows on the schematic at tt (`signoff sim ... --schematic`, the benches of this issue) and on
the extracted block at every corner (`signoff run signoff/chargepump_sky130.toml` in `.ci/run` on a
clean clone of 1d6262f; the powerup bench has changed since in its step and reference line, see
doc/benches.md):

| row | limit | schematic, tt | extracted, six corners | state |
|---|---|---|---|---|
| pump_current_up, uA | 9 to 11 | 9.998 | 9.991 to 10.001 | met |
| pump_current_down, uA | 9 to 11 | 10.004 | 10.003 to 10.005 | met |
| mismatch_window, % | 2 | 0.221 | 0.209 to 0.336 | met |
| mismatch_sigma, % (30 samples, tt, ss_cold, ff_cold) | 1.5 | 0.932 | 0.797 to 0.942 | met |
| current_window, % | 5 | 0.161 | 0.162 to 0.206 | met |
| net_charge, fC | 3 | 0.69 | 1.05 to 1.90 | met |
| phase_gain, % | 20 | 5.76 | 91.8 to 97.1 | missed |
| phase_gain_small, % | 20 | 6.03 | 89.9 to 99.2 | missed |
| charge_settled, fC | 0.1 | 0.040 | 0.0007 to 999 (ff_cold; 0.198 at ss_cold) | missed |
| leakage, nA (85 C) | 1 | not run | 0.089 to 0.095 | met |
| startup, uA | 9 | 9.998 | 9.991 to 10.001 | met |
| startup_mismatch, uA (90 samples) | 9 | not run | 9.780 to 10.038 | met |
| area, um2 | 6000 | 9821 predicted | 14910 | missed |
| supply_current, uA (stretch) | 15 | 19.5 | 24.4 to 25.4 | missed, printed |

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
points and 0.002 fC. The next layout keeps the logic beside the switches and sizes its delay
stages with the wiring in their load; that is not done here.
