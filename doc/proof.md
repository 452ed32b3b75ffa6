# The sizing tool's proof

The tool sizes a pump from a specification and predicts its pump current, its output resistance at
mid-window and its up/down mismatch sigma (designs/KIT/sizing.json). `make check-prediction` holds
those three against the iout bench at tt, and the sigma against fixed-seed mismatch samples of the
same bench (60 samples at 10 uA, 20 elsewhere; seeds 1 to N), at the 10 uA points of the grid on
both kits; CI runs it. `make proof` runs the whole grid. The bar is 15 %. A figure over the bar passes
only as a listed miss in signoff/pending (hoglet:miss:prediction/KIT/POINT/FIGURE); a listed figure
back within the bar fails until its row is removed; a run that gives no value fails. The sampling band is the relative standard error of a sigma from N samples,
1 / sqrt(2 (N - 1)): 9.2 % at 60 samples and 16.2 % at 20.

The grid is tests/cases/grid_*.toml: 1, 10 and 50 uA, each with a narrow window (0.7 to 1.1 V on
SKY130, 0.45 to 0.75 V on SG13G2) and the specification's wide one (0.35 to 1.45 V, 0.3 to 0.9 V).
Every point sizes on both kits (tests/test_sizing.py holds every device's fingers between the
kit's minimum width and 7 um at each point).

| kit | point | pump current up / down, error % | rout up / down, error % | sigma, predicted / simulated |
|---|---|---|---|---|
| sky130 | 10 uA narrow | 0.0 / 0.0 | -25.0 / -33.3 | 0.963 / 0.964 % |
| sky130 | 10 uA wide | 0.0 / 0.0 | -45.8 / -33.0 | 0.925 / 0.928 % |
| sg13g2 | 10 uA narrow | -0.8 / -0.5 | -1.1 / -4.1 | 0.877 / 0.851 % |
| sg13g2 | 10 uA wide | -1.3 / -0.8 | -53.6 / -13.6 | 0.747 / 0.733 % |
| sky130 | 1 uA narrow | 0.0 / 0.0 | -92.1 / -75.4 | 1.016 / 1.134 % |
| sky130 | 1 uA wide | 0.0 / 0.0 | -42.2 / -87.9 | 0.995 / 1.122 % |
| sg13g2 | 1 uA narrow | -1.5 / -0.4 | -23.5 / -55.3 | 0.927 / 0.787 % (+17.8) |
| sg13g2 | 1 uA wide | -2.5 / -0.9 | -61.9 / -52.9 | 0.862 / 0.740 % (+16.4) |
| sky130 | 50 uA narrow | 0.0 / 0.0 | -46.7 / -50.0 | 0.877 / 0.889 % |
| sky130 | 50 uA wide | 0.0 / 0.0 | -53.6 / -50.2 | 0.859 / 0.876 % |
| sg13g2 | 50 uA narrow | -0.7 / -0.5 | -34.0 / -16.2 | 0.776 / 0.821 % |
| sg13g2 | 50 uA wide | -1.3 / -0.8 | -51.4 / -23.1 | 0.884 / 0.760 % (+16.3) |

Pump current holds within 2.5 % everywhere and the sigma within 15 % at every point
but three on SG13G2 (1 uA both windows, 50 uA wide), each about one sampling band (16.2 % at 20
samples) off. The output resistance is
predicted low everywhere but SG13G2's narrow 10 uA point, by 14 to 92 %: the cascoded resistance is
gm ro of the cascode times ro of the source, and the source sits near the edge of saturation, where
its gds moves twofold with 30 mV of VDS; the predicted on-levels are themselves tens of mV off
(the VBNC diode narrower than the tables' width, the cascodes' fingers narrower than it). Each miss
is listed. The next change is to read the source's gds at the on-level the keeper and replica give
(an operating-point run of the sized pump) rather than at the sizing's own target.

Runs: `make proof` on the working tree of the commit that adds this record, tt, 27 C, ngspice 45
(build/proof/table.md). A first run, before every cascode finger was held to the kit's minimum
width, gave no value at the 1 uA SKY130 points (0.21 um fingers have no model bin).

The lookup_swap fault (tests/faults/lookup_swap.patch, which hands each device the other's tables)
is a [[fault]] of signoff/chargepump_sky130.toml: `make check-prediction KITS=sky130
POINTS=grid_10u_wide` passes on a clean copy and fails on the patched one (sigma +60 %, rout of the
down side +3654 % in a trial run on a copy).
