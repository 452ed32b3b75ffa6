# Kits

Fitted figures of each kit that the sizing tool uses. The tables themselves are rebuilt by
`make tables` and never committed.

## The tables

Each kit, device and temperature (27, 85 and -40 C) has one table of per-um figures on a grid of L x
VSB x VGS x VDS, swept at one finger of 5 um (hoglet/tables.py gives the grid and method): id, gm,
gds, gmb, cgg, cgd, the drain junction's cdb and vth. SKY130's gmb is BSIM4's gmbs brought to the
device's terminals like its gm and gds; SG13G2's is PSP's own gmb. The VSB rows are 0, 0.2, 0.4 and
0.8 V on SKY130 and 0, 0.15, 0.3 and 0.6 V on SG13G2.

The sizing picks its sizes from these tables at its own targets. Its predictions read the sized
pump's own devices instead. When the pump is sized, each of MP, MPC, MN, MNC, MBNS, MBPC and MBNC is
swept at its drawn finger width and length (tt, 27 C, the same VSB rows and VGS x VDS grid) into
build/tables/KIT/drawn/, and hoglet.operating solves the bias chain, the replica and both stacks on
those tables (doc/proof.md). Narrow fingers matter here. On SKY130, MPC's 1.71 um fingers need
about 26 mV less VSG than the 5 um table at equal current, and MBNC at 1.18 um sits about 23 mV
off, so on-levels read from the 5 um tables missed the schematic's by 15 to 30 mV. A drawn table
is swept once and read from its file after that, and `make tables` drops them with the old
tables. The predictions read id, gm, gds and gmb in log space between grid points (lookup.at_bias,
lookup.carrying) and interpolate between VSB rows, because near a source's saturation edge gds
moves 1.6x per 25 mV step of VDS.

Reading gmbs and gmb adds to each sweep's saved vectors. `python -m hoglet.tables` took 47.7 CPU-s
of ngspice for SKY130 and 24.0 for SG13G2 (six decks each, `make tables JOBS=3`, working tree over
332f880) against 41.5 and 21.1 for the same decks without gmb (332f880, one run at a time). The
drawn tables of one SKY130 pump take about 2 s and of one SG13G2 pump under 1 s, the first time
`hoglet size` sizes it.

## Channel-length modulation and gate capacitance

lambda(L) = a (L / 1 um)^-b, with gds = lambda ID, fitted by `hoglet.physics.fit_lambda` over the
tabulated L from 0.5 to 8 um at gm/ID 12 /V, VDS = VDD/2, VSB = 0; Cox is cgg / L at the highest
VGS and VDS = 0, L = 2 um (`hoglet.physics.cox_f_per_um2`). worst is the largest misfit over those
L: SKY130's binned models follow no single power law (from 0.15 um the worst misfits were 53 % nfet
and 81 % pfet), so the sizing reads gds/ID from the table at its own L and the fit is a summary.

| kit | device | a 1/V | b | worst % | lambda at 1 um, 1/V | at 4 um | Cox fF/um2 |
|---|---|---|---|---|---|---|---|
| sky130 | nmos | 0.0743 | 0.414 | 8.6 | 0.074 | 0.0419 | 8.01 |
| sky130 | pmos | 0.0376 | 1.139 | 36.3 | 0.038 | 0.0077 | 7.61 |
| sg13g2 | nmos | 0.3652 | 0.300 | 0.3 | 0.365 | 0.2408 | 12.81 |
| sg13g2 | pmos | 0.0759 | 0.676 | 2.1 | 0.076 | 0.0297 | 12.33 |

Run: `python -m hoglet.tables --kit KIT --out build/tables/KIT` (tt, 27 C; 58.7 s CPU for SKY130,
8.9 s for SG13G2), then the fit in a Python session on those tables; commit: the working tree on
top of 7632038. Since issue 12 the decks read the corner's section of the kit's library written out
as `.include` lines (hoglet/ngspice.py, lib_section) in place of a `.lib` line, which ngspice took
about 6 s to read on SKY130: `make tables` took 40.2 CPU-s of ngspice for SKY130 and 18.6 for SG13G2
(six temperature decks each, this machine), and the sizing written from the new tables equalled the
committed designs/. tests/test_physics_ngspice.py holds lambda at L = 1 um, gm/ID 12 against the slope
of a direct ID-VDS sweep on each kit (within 10 %).

## Pelgrom coefficients

Pair coefficients (device a less device b): sigma(dVT) = AVT / sqrt(WL), sigma(dbeta/beta) =
Abeta / sqrt(WL). Read by `hoglet.mismatch.load` from build/tables/KIT/pelgrom.json.

| kit | device | AVT mV um | Abeta % um | samples | sizes W x L um |
|---|---|---|---|---|---|
| sky130 | sky130_fd_pr__nfet_01v8 | 4.68 | 0.077 | 300 pairs, 100 a size | 4 x 1, 10 x 2, 25 x 4 |
| sky130 | sky130_fd_pr__pfet_01v8 | 8.22 | 0.193 | 300 pairs, 100 a size | 4 x 1, 10 x 2, 25 x 4 |
| sg13g2 | sg13_lv_nmos | 5.73 | 0.961 | 300 pairs, 100 a size | 4 x 1, 10 x 2, 25 x 4 |
| sg13g2 | sg13_lv_pmos | 3.12 | 0.778 | 300 pairs, 100 a size | 4 x 1, 10 x 2, 25 x 4 |

Method (hoglet/mismatch.py). One fixed-seed ngspice deck per kit and device on the kit's mismatch
section (SKY130 tt_mm, SG13G2 mos_tt_mismatch), tt, 27 C: 100 pairs at each size on one gate sweep
(3 mV steps) at VDS 0.9 V (SKY130) or 0.6 V (SG13G2), every device behind its own ammeter and
drawing its own mismatch when ngspice expands its subcircuit. `.option seed=N` in the deck fixes the
draws (seed 101 nmos, 102 pmos); `set rndseed` in .spiceinit did not repeat on ngspice 45. For
each device the deck measures VGS at 0.1 uA x W/L (gm/ID 17-29 /V) and ID at a common VGS 0.3 V
above the pair's mean (gm/ID 6.2-7.6 /V), with gm/ID at both; dVT and dbeta/beta of each pair
follow from dVGS = dVT - (dbeta/beta) / (gm/ID) at the first point and dI/I = dbeta/beta -
(gm/ID) dVT at the second. AVT and Abeta are fitted by least squares through the origin in
1/sqrt(WL), each size weighted by its sampling error (so A is the mean of sigma x sqrt(WL) over the
sizes). The sizes span area 4 to 100 um2 around the pump's matched devices (L = 2 um), inside the
SKY130 model bins; smaller devices are left out because the SKY130 nfet's mismatch term carries
geometry factors that lift it above the law (1.50 at 1 x 0.5 um against 1.10, 1.02 and 0.98 at
the three sizes). `sigma_ratio(gm/ID, W, L, coeffs)` gives the sigma of a mirror's current ratio,
sqrt((gm/ID AVT / sqrt(WL))^2 + (Abeta / sqrt(WL))^2).

Figures. Each from `python -m hoglet.mismatch --kit KIT --out build/tables/KIT`, tt, 27 C, commit:
the working tree on top of 7632038, unless the line names another run.

- The table above; ngspice CPU time 35.8 s for SKY130 (both decks, about 8 s of each in reading
  the models and the 600 instances) and 15.6 s for SG13G2. An earlier run of the same decks printed
  the same 2400 figures in each.
- How the sizes follow the law, sigma(dVT) against the fit at 4 x 1, 10 x 2, 25 x 4 um: nfet_01v8
  +3.5, +1.2, -4.7 %; pfet_01v8 -10.9, +9.7, +1.2 %; sg13_lv_nmos +11.0, -2.4, -8.7 %;
  sg13_lv_pmos +1.7, -9.9, +8.3 %. The sampling error of one size's sigma is 7.1 % (100 pairs), so
  every size lies within 2.5 of them (17.8 %). For dbeta/beta on SG13G2 -4.0 to +3.6 %.
- SKY130 varies only the threshold (delvto in the subcircuit); its Abeta (0.08 and 0.19 % um) is
  the part of the current change at the strong point that gm/ID x dVT does not carry, 60 to 100
  times below the threshold term at gm/ID 14 to 16. Its law deviations (-31 to +16 %) are of that
  small figure.
- Against the kits' own parameters, one device times sqrt(2): SKY130 sw_mm_vth0 3.356 mV um (nfet,
  times the geometry factors 1.10, 1.02, 0.98) and 5.856 mV um (pfet) give 4.66 to 5.21 and 8.28
  mV um; SG13G2 delvto 3.9 and 2.2 mV um give 5.52 and 3.11 mV um, factuo 0.5 and 0.33 % um give
  0.71 and 0.47 % um, and the fixed dW 4 nm and dL 2 nm add to beta (by hand, not kept: the fit's
  decks with only dW and dL on gave Abeta 0.58 and 0.60 % um, so 0.92 and 0.76 % um in all by
  quadrature against the fitted 0.96 and 0.78).
- Against the plan's design review (about 5 mV um nfet_01v8, 7.8 mV um pfet_01v8, 3 to 6 mV um on
  SG13G2): 4.68 agrees; 8.22 is 5 % above 7.8 and within 1 % of the kit's 8.28; 5.73 and 3.12 lie
  in 3 to 6.
- `pytest tests/test_mismatch.py` (10 passed, 67 s wall, about 69 s CPU): one run a kit, seed 301,
  of 30 mirrors of 10 x 2 um at 10 uA for each device, reference diode-connected, output at the same
  VGS and VDS. Sigma of the current ratio, measured and predicted by sigma_ratio from the fit at
  the run's gm/ID: nfet_01v8 1.35 and 1.52 % (gm/ID 14.6); pfet_01v8 1.41 and 1.45 % (7.9);
  sg13_lv_nmos 1.43 and 1.95 % (15.1); sg13_lv_pmos 0.55 and 0.61 % (8.4). The band is 2.5 relative
  standard errors of a 30-sample sigma, +-33 %; all four lie inside, sg13_lv_nmos at -26 %. The same
  test fits SG13G2 with only delvto on (AVT 5.67 mV um, Abeta 0.007 % um) and with only factuo on
  (pmos: Abeta 0.474 % um, AVT 0.002 mV um), 50 pairs a size.
- By hand, not kept: 1800 further SG13G2 mirrors (the test's deck, seeds 321 to 380) gave
  sg13_lv_nmos 1.81 % against 1.95 % predicted (-7 %, sampling error 1.7 %); with only delvto on,
  1.79 % against 1.87 % from the kit's 3.9 mV um. The prediction for sg13_lv_nmos at 10 x 2 um
  sits 7 % above these 1800 mirrors; the fitted AVT's own sampling error is about 4 %.
- With the plan's sizes, `python -m hoglet.mismatch --kit KIT --sizes 1x0.5,4x1,10x2 --out
  /tmp/pelgrom_small/KIT` (not kept): nfet_01v8 AVT 5.45 mV um with 1 x 0.5 um at +21.9 % and
  10 x 2 um at -15.6 % from the law; pfet_01v8 8.21; sg13_lv_nmos 5.73 (1 x 0.5 um at +11.1 %);
  sg13_lv_pmos 3.13.

Not run: other corners and temperatures (the fit is at tt, 27 C only), devices other than the four
above, and sizes below 4 x 1 um in the fit.
