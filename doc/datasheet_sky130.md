# Charge pump, SKY130: datasheet

Made by `make datasheet` from `signoff run signoff/chargepump_sky130.toml` on the design of c6e0948 (2026-12-21), the last commit that changed designs/sky130, the benches or the configuration; its last line read SIGNOFF OPEN chargepump_sky130. Every figure below is read on Magic's extraction of the drawn block (wiring capacitance), at the corners of the specification.

The block is the source-switched charge pump with cascodes, switches and an auxiliary buffer of "A Fully Integrated Low-IF CMOS GPS Radio With On-Chip Analog Image Rejection" (Section IV-C, Fig. 9).

## Ports

| port | direction | use | role |
|---|---|---|---|
| VDD | inout | power | supply, 1.8 V |
| VSS | inout | ground | ground |
| IBIAS | input | analog | reference current in, iref (10 uA) |
| UP | input | signal | up pulse from the PFD, 1.8 V logic |
| DN | input | signal | down pulse from the PFD, 1.8 V logic |
| OUT | output | analog | pump output to the loop filter |

## Operating conditions

| corner | process | VDD, V | temperature, C |
|---|---|---|---|
| tt | tt | 1.8 | 27 |
| ss_hot | ss | 1.8 | 85 |
| ss_cold | ss | 1.8 | -40 |
| ff_cold | ff | 1.8 | -40 |
| sf_hot | sf | 1.8 | 85 |
| fs_hot | fs | 1.8 | 85 |

Output window 0.35 to 1.45 V; reference current 10 uA into IBIAS; UP and DN edges 100 ps; UP and DN overlap in lock (tpulse) 2ns, the phase error of the phase-gain row 1 ns. The net_charge row holds at a 2 ns overlap. The net charge grows with the overlap, and a 3 ns overlap fails the row at tt.

Every row is read at VDD = 1.8 V. At 1.62 V the up side leaves compliance at the window's top, and the mismatch_window row fails at 1.45 V.

## Rows

Margin is the distance from the worst reading to the nearer limit; a negative margin is a missed row.

| row | limit | unit | worst | at | margin | verdict |
|---|---|---|---|---|---|---|
| pump_current_up | 9 to 11 | uA | 9.991 | ss_cold | 0.9912 | met |
| pump_current_down | 9 to 11 | uA | 10.01 | ff_cold | 0.9948 | met |
| mismatch_window | at most 2 | % | 0.3355 | ss_cold | 1.664 | met |
| mismatch_sigma | at most 1.5 | % | 1.115 | ff_cold, sigma of 30 samples | 0.3852 | met |
| current_window | at most 5 | % | 0.2062 | fs_hot | 4.794 | met |
| net_charge | at most 3 | fC | 2.148 | fs_hot | 0.8525 | met |
| phase_gain | at most 20 | % | 96.34 | ss_cold | -76.34 | missed |
| leakage | at most 1 | nA | 0.06812 | sf_hot temp=85 | 0.9319 | met |
| area | at most 6000 | um2 | 5730 | the bounding box of chargepump | 270.1 | met |
| phase_gain_small | at most 20 | % | 93.59 | ff_cold | -73.59 | missed |
| charge_settled | at most 0.1 | fC | 0.1442 | sf_hot | -0.04419 | missed |
| startup | at least 9 | uA | 9.991 | ss_cold | 0.9912 | met |
| startup_mismatch | at least 9 | uA | 9.773 | ff_cold sample 24 | 0.7735 | met |

Stretch rows, printed and gating nothing:

| row | limit | unit | worst | at | margin | verdict |
|---|---|---|---|---|---|---|
| supply_current | at most 15 | uA | 24.34 | fs_hot | -9.336 | missed |
| ref_spur | at most -63 | dBc | not measured | | | |

The project's own goals:

| goal | formula | limit | figure | verdict |
|---|---|---|---|---|
| net_charge_with_mismatch_fc | spec.net_charge + 0.6 * spec.mismatch_sigma | at most 3 | 2.816 | met |

## Loop figures

| figure | value |
|---|---|
| crystal | 18.414 MHz |
| comparison frequency, crystal / 4 | 4.6035 MHz |
| LO, 342 x the comparison frequency | 1574.397 MHz |
| GPS L1, LO + the 1.023 MHz IF | 1575.420 MHz |

## Plots

![Output current](datasheet_sky130/iout.svg)

![Net charge](datasheet_sky130/net_charge.svg)

![Charge step](datasheet_sky130/charge_step.svg)

The DN curves give the magnitude of the charge a DN lead takes out of OUT.

![Mismatch](datasheet_sky130/mismatch.svg)

![Layout](chargepump_sky130.png)

The layout picture is `make plot`'s.
