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
| sky130 | 10 uA narrow | 0.0 / 0.0 | 80.33 / 81.31, 61.91 / 63.7 (-1.2 / -2.8) | 0.0369 / 0.03463 (+6.6) | 0.963 / 0.964 (-0.1) | 0.4 | 4.381 / 0.244 |
| sg13g2 | 10 uA narrow | 0.0 / 0.0 | 31.96 / 32.98, 6.196 / 6.324 (-3.1 / -2.0) | 0.2498 / 0.2585 (-3.4) | 0.877 / 0.8511 (+3.0) | 0.2 | 0.641 / 0.09273 |
| sky130 | 10 uA wide | 0.0 / 0.0 | 110.3 / 112, 61.45 / 63.18 (-1.5 / -2.7) | 0.1632 / 0.1608 (+1.5) | 0.925 / 0.9277 (-0.3) | 0.4 | 14.03 / 0.9429 |
| sg13g2 | 10 uA wide | 0.0 / 0.0 | 53.3 / 53.56, 5.681 / 5.709 (-0.5 / -0.5) | 0.6414 / 0.6485 (-1.1) | 0.747 / 0.733 (+1.9) | 0.5 | 4.718 / 2.217 |
| sky130 | 50 uA narrow | 0.0 / 0.0 | 19.08 / 19.17, 10.4 / 10.53 (-0.5 / -1.2) | 0.0371 / 0.0418 (-11.3) | 0.877 / 0.8014 (+9.4) | 1.5 | 25.99 / 8.294 |
| sg13g2 | 50 uA narrow | 0.0 / 0.0 | 6.294 / 6.447, 1.175 / 1.178 (-2.4 / -0.2) | 0.2808 / 0.2739 (+2.5) | 0.776 / 0.8176 (-5.1) | 0.5 | 9.176 / 5.889 |
| sky130 | 50 uA wide | 0.0 / 0.0 | 21.68 / 21.66, 10.44 / 10.56 (+0.1 / -1.2) | 0.2369 / 0.2048 (+15.7) | 0.859 / 0.7879 (+9.0) | 1.5 | 88.28 / 27.72 |
| sg13g2 | 50 uA wide | 0.0 / 0.0 | 7.429 / 7.451, 0.875 / 0.8838 (-0.3 / -1.0) | 0.8489 / 0.8353 (+1.6) | 0.884 / 0.7887 (+12.1) | 0.2 | 41.77 / 25.38 |
| sky130 | 1 uA narrow | 0.0 / 0.0 | 4031 / 4048, 1501 / 1514 (-0.4 / -0.8) | 0.016 / 0.01617 (-1.0) | 1.016 / 1.035 (-1.8) | 0.2 | 1.715 / 0.0119 |
| sg13g2 | 1 uA narrow | -0.2 / 0.0 | 1091 / 1025, 173.7 / 174.2 (+6.4 / -0.3) | 0.0946 / 0.09662 (-2.1) | 0.927 / 0.9024 (+2.7) | 0.3 | 0.057 / 0.01132 |
| sky130 | 1 uA wide | 0.0 / 0.0 | 2381 / 2422, 1502 / 1513 (-1.7 / -0.7) | 0.1144 / 0.1099 (+4.1) | 0.995 / 1.017 (-2.1) | 0.1 | 7.223 / -0.4297 |
| sg13g2 | 1 uA wide | -0.3 / 0.0 | 1300 / 1268, 134.1 / 134.2 (+2.5 / -0.1) | 0.4183 / 0.4128 (+1.3) | 0.862 / 0.8695 (-0.9) | 0.2 | 0.506 / -0.2528 |

Every pump current, output resistance and sigma at every point, 1 uA included, lies within 15 %
on both kits, the resistances within 6.4 %, and every on-level and bias within 1.5 mV. The iout
bench reads its mid-window currents and resistances at DC points (doc/benches.md); its earlier
ramp read the 1 uA resistances off by up to a factor of 2.3 through OUT's capacitance. The listed
misses:

- The current's variation at SKY130's 50 uA wide point, +15.7 %. It is set by the down side at
  0.35 V, where MNC sits 0.12 V from its saturation edge and the read between the drawn tables'
  25 mV steps is 0.03 % of the current off. Tables swept in 12.5 mV steps give 0.2144 % against
  0.2048 % (+4.7 %), at four times the points a sweep, so the 25 mV steps were kept.
- The net-charge slope everywhere, by +56 % to over +10000 %. The droop model takes C_A and C_B
  at the on-point and lets no keeper refill the reservoirs during the window
  (prediction/sky130/turn_on). It sets tpulse through the sizing's rule and is held here as it
  stands.

Runs: `make proof JOBS=3` on the working tree over 0921dec, tt, 27 C, ngspice 45
(build/proof/table.md). The DC output resistances come from an operating-point deck of each sized
pump (build/proof/POINT_KIT/chargepump.spice) at mid-window and +-50 mV, one side on, not kept.

The lookup_swap fault (tests/faults/lookup_swap.patch, which hands each device the other's tables)
is a [[fault]] of signoff/chargepump_sky130.toml: `make check-prediction KITS=sky130
POINTS=grid_10u_wide` passes on a clean copy and fails on the patched one. The patch swaps the 5 um
tables that size the pump, not the drawn ones that predict it. On a patched copy of the working
tree over 332f880 the swapped sizes left a bias diode (L 16 um) past its drawn table, and
check-prediction stopped with "check-prediction: FAIL grid_10u_wide on sky130: the sized devices'
operating point: ID/W = 1.37994e-06 A/um is outside the table".
