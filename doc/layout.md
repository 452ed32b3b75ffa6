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
