# The sizing tool's proof

The tool sizes a pump from a specification and records what it predicts the pump will do in
designs/KIT/sizing.json. The sizes come from the kit's 5 um tables at the sizing's own targets. The
predictions come from the pump as sized: hoglet.operating reads tables of MP, MPC, MN, MNC, MBNS,
MBPC and MBNC swept at their drawn finger width and length (doc/kits.md), and solves the DC
operating point that the schematic settles to at tt and 27 C:

1. the input stack (IBIAS into MNCI over MNI over SNI) sets VBN, MBNS draws the VBPC diode's
   current, and MBPS copies it into the VBNC diode, whose voltage sets MNCI's gate; these are
   solved together until every voltage settles;
2. the replica sets VBP where MPR carries what MNR and MNCR draw from it;
3. each stack sits where its source's current, rising with the on-level, meets its cascode's,
   falling with it. That gives the on-level (A_on, B_on) and the side's current at any V(OUT).

The output resistance at mid-window is read at that point, with the cascode's gmb and the source
switch's degeneration:

    ro_s' = ro_s + R_sw (1 + (gm_s + gmb_s) ro_s)
    Rout  = ro_s' + ro_c + (gm_c + gmb_c) ro_c ro_s'

R_sw is the switch's on-resistance from the 5 um tables (SP and SN drop 1.7 and 2.3 mV at 10 uA on
SKY130). The current's variation over the window is the largest departure of either side's current
at window_lo_v or window_hi_v from its mid-window value, from the same solve at the window's ends.

As an example, the SKY130 pump of specs/cp_10u.toml (the grid's 10 uA wide point) reads VBNC
0.9316 V, B_on 0.2168 V and A_on 1.5828 V against 0.9312, 0.2167 and 1.5829 V from an operating
point of the schematic, and Rout 110.3 and 61.4 MOhm against 112.0 and 63.2 MOhm from the same
schematic's DC current at mid-window +-50 mV. The previous predictor read the on-levels from the
5 um tables at the sizing's targets (B_on 0.2017 V, VBNC 0.908 V) and gave 60.8 and 42.6 MOhm.

## What is held

| figure | predicted | measured by |
|---|---|---|
| iup_mid_ua, idn_mid_ua | each side's current at mid-window | iout bench, tt |
| rout_up_mohm, rout_dn_mohm | Rout at mid-window | iout bench, tt |
| ipump_dev_max_pct | the current's variation over the window | iout bench, tt |
| mismatch_sigma_pct | both pairs' Pelgrom sigma, 27 C | iout bench on 60 fixed-seed mismatch samples (seeds 1 to 60), mismatch_mid_pct |
| a_on_v, b_on_v, vbpc_v, vbnc_v | the operating point at mid-window | an operating point of the sized pump, OUT at mid-window, UP and DN both on |
| qnet_slope_fc | the sizing's reservoir-droop model of net charge, window_hi_v less window_lo_v | charge bench, tt, qnet_hi_fc - qnet_lo_fc (`make proof` only) |

`make check-prediction` holds these at the 10 uA points of the grid on both kits, all but the
charge bench, and CI runs it. `make proof` holds them at every point with the charge bench too.
JOBS=N limits either to N simulations at once. The bar is 15 % of the measured figure. A figure
over the bar passes only as a listed miss in signoff/pending
(hoglet:miss:prediction/KIT/POINT/FIGURE). A listed figure back within the bar fails until its row
is removed, and a run that gives no value fails.

The sigma is a sampling estimate, so the table prints its 95 % band, 1.96 / sqrt(2 (N - 1)): 18.0 %
at 60 samples. A perfect prediction still lands outside the 15 % bar about one time in ten, and a
sigma miss should be read against that band before the model is blamed. At 20 samples (the
earlier proof outside 10 uA) the band was 31 %, and three SG13G2 sigma misses of +16 to +18 % came
back to +2.7, -0.9 and +12.1 % at 60.

The grid is tests/cases/grid_*.toml: 1, 10 and 50 uA, each with a narrow window (0.7 to 1.1 V on
SKY130, 0.45 to 0.75 V on SG13G2) and the specification's wide one (0.35 to 1.45 V, 0.3 to 0.9 V).
Every point sizes on both kits (tests/test_sizing.py holds every device's fingers between the
kit's minimum width and 7 um at each point).

## Results

Error is (predicted - measured) / measured. The on-level column gives the largest of the four
voltages' differences from the operating point.

| kit | point | current up / down, error % | Rout up / down, MOhm predicted / measured | variation, % predicted / measured | sigma, % predicted / measured | on-levels, worst mV | net-charge slope, fC predicted / measured |
|---|---|---|---|---|---|---|---|
| sky130 | 10 uA narrow | 0.0 / 0.0 | 80.33 / 81.32, 61.91 / 63.82 (-1.2 / -3.0) | 0.0369 / 0.0346 (+6.6) | 0.963 / 0.964 (-0.1) | 0.4 | 4.38 / 0.244 |
| sg13g2 | 10 uA narrow | 0.0 / 0.0 | 31.96 / 32.64, 6.196 / 6.35 (-2.1 / -2.4) | 0.25 / 0.259 (-3.4) | 0.877 / 0.851 (+3.0) | 0.2 | 0.641 / 0.0927 |
| sky130 | 10 uA wide | 0.0 / 0.0 | 110.3 / 112.1, 61.45 / 63.52 (-1.7 / -3.3) | 0.163 / 0.161 (+1.5) | 0.925 / 0.928 (-0.3) | 0.4 | 14.0 / 0.943 |
| sg13g2 | 10 uA wide | 0.0 / 0.0 | 53.3 / 53.48, 5.681 / 5.709 (-0.3 / -0.5) | 0.641 / 0.648 (-1.1) | 0.747 / 0.733 (+1.9) | 0.5 | 4.72 / 2.22 |
| sky130 | 50 uA narrow | 0.0 / 0.0 | 19.08 / 19.17, 10.4 / 10.53 (-0.5 / -1.2) | 0.0371 / 0.0418 (-11.3) | 0.877 / 0.801 (+9.4) | 1.5 | 26 / 8.29 |
| sg13g2 | 50 uA narrow | 0.0 / 0.0 | 6.294 / 6.379, 1.175 / 1.182 (-1.3 / -0.6) | 0.281 / 0.274 (+2.5) | 0.776 / 0.818 (-5.1) | 0.5 | 9.18 / 5.89 |
| sky130 | 50 uA wide | 0.0 / 0.0 | 21.68 / 21.68, 10.44 / 10.56 (+0.0 / -1.2) | 0.237 / 0.205 (+15.7) | 0.859 / 0.788 (+9.0) | 1.5 | 88.3 / 27.7 |
| sg13g2 | 50 uA wide | 0.0 / 0.0 | 7.429 / 7.451, 0.875 / 0.8838 (-0.3 / -1.0) | 0.849 / 0.835 (+1.6) | 0.884 / 0.789 (+12.1) | 0.5 | 41.8 / 25.4 |
| sky130 | 1 uA narrow | 0.0 / 0.0 | 4031 / 9445, 1501 / 1946 (-57.3 / -22.9) | 0.016 / 0.0162 (-1.0) | 1.02 / 1.03 (-1.8) | 0.2 | 1.72 / 0.0119 |
| sg13g2 | 1 uA narrow | -0.2 / -0.0 | 1091 / 767.2, 173.7 / 175.4 (+42.2 / -1.0) | 0.0946 / 0.0966 (-2.1) | 0.927 / 0.902 (+2.7) | 0.3 | 0.057 / 0.0113 |
| sky130 | 1 uA wide | 0.0 / 0.0 | 2381 / 1255, 1502 / 3954 (+89.8 / -62.0) | 0.114 / 0.11 (+4.1) | 0.995 / 1.02 (-2.2) | 0.3 | 7.22 / -0.43 |
| sg13g2 | 1 uA wide | -0.3 / -0.0 | 1300 / 934.2, 134.1 / 134.3 (+39.1 / -0.1) | 0.418 / 0.413 (+1.3) | 0.862 / 0.87 (-0.9) | 0.2 | 0.506 / -0.253 |

Every pump current, output resistance and sigma at 10 and 50 uA lies within 15 % on both kits,
the resistances within 3.3 %, and every on-level and bias within 1.5 mV. The listed misses:

- Output resistance at 1 uA, four SKY130 and two SG13G2 figures. At 1 uA the current moves by tens
  of pA over the iout bench's 100 mV span, and the bench's figure is off there. An operating point
  of the same schematic at mid-window +-50 mV reads 4044 / 1512 MOhm (SKY130 narrow), 2422 / 1513
  (SKY130 wide), 1000 / 174.7 (SG13G2 narrow) and 1254 / 134.1 (SG13G2 wide), each within 9.1 % of
  the prediction (+9.1 % for SG13G2's narrow up side, the others within 3.7 %). The bench is
  being changed to read the DC value.
- The current's variation at SKY130's 50 uA wide point, +15.7 %. It is set by the down side at
  0.35 V, where MNC sits 0.12 V from its saturation edge and the read between the drawn tables'
  25 mV steps is 0.03 % of the current off. Tables swept in 12.5 mV steps give 0.2144 % against
  0.2048 % (+4.7 %), at four times the points a sweep, so the 25 mV steps were kept.
- The net-charge slope everywhere, by +56 % to over +10000 %. The droop model takes C_A and C_B
  at the on-point and lets no keeper refill the reservoirs during the window
  (prediction/sky130/turn_on). It sets tpulse through the sizing's rule and is held here as it
  stands.

Runs: `make proof JOBS=2` on the working tree over 332f880, tt, 27 C, ngspice 45
(build/proof/table.md). The DC output resistances come from an operating-point deck of each sized
pump (build/proof/POINT_KIT/chargepump.spice) at mid-window and +-50 mV, one side on, not kept.

The lookup_swap fault (tests/faults/lookup_swap.patch, which hands each device the other's tables)
is a [[fault]] of signoff/chargepump_sky130.toml: `make check-prediction KITS=sky130
POINTS=grid_10u_wide` passes on a clean copy and fails on the patched one. The patch swaps the 5 um
tables that size the pump, not the drawn ones that predict it. On a patched copy of the working
tree over 332f880 the swapped sizes left a bias diode (L 16 um) past its drawn table, and
check-prediction stopped with "check-prediction: FAIL grid_10u_wide on sky130: the sized devices'
operating point: ID/W = 1.37994e-06 A/um is outside the table".
