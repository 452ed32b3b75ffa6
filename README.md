# Hoglet

Hoglet turns one charge-pump specification into a sized, laid-out and signed-off block on two open
kits, SKY130 (nfet_01v8, pfet_01v8, 1.8 V) and SG13G2 (sg13_lv_nmos, sg13_lv_pmos, 1.2 V). The
circuit is the source-switched charge pump with cascodes, switches and an auxiliary buffer of "A Fully
Integrated Low-IF CMOS GPS Radio With On-Chip Analog Image Rejection" (Section IV-C, Fig. 9). Hoglet
is a Python sizing tool and a typed layout generator (klayout.db), driven by a Makefile, with plain
ngspice benches.

## Two commands

On a fresh Debian machine, from the project's root:

    make        # sets up .venv (installs python3-venv with apt-get where missing), builds every
                # layout and netlist from source into build/
    make test   # the project's own tests (pytest)

## Tools the project needs

- `signoff`, the machine's sign-off command: `signoff run signoff/chargepump_sky130.toml` and
  `signoff run signoff/chargepump_sg13g2.toml` judge what `make` built (DRC, LVS, extraction, the
  specification's rows over corners and mismatch). Only a last line of **SIGNOFF PASS** is signed
  off; SIGNOFF OPEN means every failure is on the open list, signoff/pending.
- ngspice, Magic, Netgen and KLayout (used by signoff), and the kits under `$PDK_ROOT` (sky130A,
  ihp-sg13g2).
- OpenVAF (`openvaf`), which `make` uses to compile the behavioural model for ngspice.

`.ci/run` does all of it from a clean clone: installs what it uses, `make`, `make test`,
`make check-rings`, `make check-prediction`, both signoff runs (each with its time), `make
check-wiring` (the sizing's wiring estimate against the sign-off's extraction), `make check-model`
(the behavioural Verilog-A model against the extracted block, doc/views.md), `make
check-datasheet`, the own-pump walk below at tt (`make walk`, `make check-own-pump`), and prints
signoff/pending, its wall time and its CPU time. At 5d4a1ad, with the whole walk, a clean clone
took 1556 s and 102.4 CPU-minutes, over the budget of 90; with the walk at tt, 842 s and 52.3
CPU-minutes (e5b680c, the buffer fault then left to --release).

## Size your own pump

Write a specification like tests/cases/own_15u.toml (`.venv/bin/hoglet size --help` lists its keys
and units; its limits path is taken from its own folder), then, from the project's root:

    make pump SPEC=tests/cases/own_15u.toml KIT=sky130 CORNERS=tt,ss_cold,ff_cold

This sizes, draws, configures and signs off the pump in build/own_15u_sky130 (OUT=folder moves it).
Each step can be run alone:

| step | command | writes |
|---|---|---|
| size | `.venv/bin/hoglet size SPEC --kit sky130 --out OUT` | chargepump.spice, sizing.json, pump.param; prints the predicted area and each row the sizing predicts will miss |
| draw | `.venv/bin/hoglet layout --kit sky130 --sizing OUT/sizing.json --out OUT` | chargepump.gds, cp_psrc.gds, cp_nsrc.gds, layout.txt, and chargepump.png, the picture of the block |
| configure | `.venv/bin/hoglet configure SPEC --kit sky130 --design OUT [--corners tt,ss_cold,ff_cold]` | signoff.toml and limits.toml |
| sign off | `signoff run OUT/signoff.toml` | build/signoff/own_15u_sky130/report.json and spec/table.md |

The limits are the kit's locked rows at the pump's own current, window and comparison frequency.
Rows in uA and fC follow the current (a 15 uA pump's current rows read 13.5 to 16.5 uA and its
net charge row 4.5 fC), and the case-2 goal takes the pump's own tpulse. signoff needs the typical
corner and two extremes; leave CORNERS out for all six. A folder that already holds a design is
refused unless REPLACE=1 (`--replace`) is given, and a bad specification or folder stops with a
message and exit status 2 before anything is written. SG13G2 is sized and signed off on its
schematic, since its generator does not draw yet.

`make pump SPEC=tests/cases/own_15u.toml KIT=sky130 CORNERS=tt,ss_cold,ff_cold` on the working tree
over 199c6fd (2026-12-20) gave, over its three corners:

| row | limit | figure | verdict |
|---|---|---|---|
| pump_current_up / pump_current_down | 13.5 to 16.5 uA | 14.98-14.99 / 15.01 uA | met |
| mismatch_window | 2 % | 0.24-0.43 % | met |
| mismatch_sigma (30 samples a corner) | 1.5 % | 1.02-1.19 % | met |
| current_window | 5 % | 0.13-0.18 % | met |
| net_charge | 4.5 fC | 1.94-3.15 fC | met |
| phase_gain / phase_gain_small | 20 % | 85.4-93.1 / 87.5-92.4 % | missed: the SKY130 dead zone (doc/turn-on-study.md) |
| leakage (85 C) | 1 nA | 0.063-0.066 nA | met |
| area | 6000 um2 | 6059.7 um2 (6059.7 predicted by hoglet size) | missed |
| charge_settled | 0.15 fC | 0.001-0.004 fC | met |
| startup / startup_mismatch | 13.5 uA | 14.98 / 14.59 uA least | met |
| case-2 goal | 4.5 fC | 4.23 fC | met |
| supply_current (stretch) | 22.5 uA | 31.4-31.7 uA | missed (stretch) |

drc, lvs and pex pass. `hoglet size` also predicted net charge at 8.0 fC from its tpulse rule, a
model listed as missing by far (signoff/pending, prediction/sky130/turn_on).

Only a last line of SIGNOFF PASS is signed off. This pump's verdict is SIGNOFF FAIL. signoff's
open list takes rows of the locked configurations only, so a pump of one's own cannot read OPEN
while a row misses (signoff/pending, hoglet:miss:own_pump/verdict). CI walks the same
specification at tt with `make walk`: `make pump` with the sign-off narrowed to the drawing
(ONLY=lock,drc,lvs,pex,lef), then `signoff sim OUT/signoff.toml iout --corner tt` on the
extraction, and `make check-own-pump` fails unless the drawing's checks pass and both current rows
are met (14.99 and 15.01 uA at tt). The whole walk above takes about 19 CPU-minutes, which CI's
budget does not hold beside the rest.

## What is built

| part | state |
|---|---|
| the whole SKY130 pump drawn from the floorplan its sizing record holds (`make layout`, `hoglet layout`): five rows of guarded cells wired over the cells on met3 and met4, 5730 um2, build/sky130/chargepump.gds | drawn; drc, lvs and pex pass in signoff; rows read on the extracted netlist (signoff/pending lists what misses); doc/layout.md |
| cp_psrc (MP with MPR) and cp_nsrc (MN with MNR and MNI): the block's common-centroid source arrays with their dummy frame and guard ring | drawn; drc, lvs, pex pass in signoff; `make check-rings` |
| gm/ID tables and Pelgrom fits of both kits (`make tables`), lookups (`hoglet lookup`) | built; doc/kits.md |
| the whole pump on SKY130: sized schematic from specs/cp_10u.toml (`hoglet size`) | sized; designs/sky130/ |
| benches: iout (one pump, UP on then DN on), charge and charge_small (one pump a level through a sequence of cycles, reltol 1e-5), leak, powerup | built; doc/benches.md |
| the pre-layout check (`make prelayout`): the charge benches at tt on the schematic with the sizing's wiring estimate | built, outside CI; doc/layout.md (Wiring) |
| the turn-on plan and study | doc/turn-on-plan.md, with the findings of its review in doc/design_review.rst; attempts 1 to 7 and the compact block's CKNC trim in doc/turn-on-study.md |
| the SG13G2 pump: the same description sized from specs/cp_10u.toml | sized; signoff holds its schematic to every row (signoff/pending lists what misses) |
| the sizing's proof: tests/cases/grid_*.toml, `make check-prediction`, `make proof` | built; doc/proof.md |
| the SKY130 block's LEF (`hoglet layout`, designs/sky130/chargepump.lef) and behavioural Verilog-A model (designs/sky130/chargepump.va, compiled by `make`, cards for tt, ss_cold, ff_cold and fs_hot in designs/sky130/model/) | built; signoff's lef check passes; the model held to the extracted block by `make check-model`; doc/views.md |
| a pump of one's own from its specification (`make pump`, `hoglet configure`) | built; above, and in CI on tests/cases/own_15u.toml |
| the SKY130 datasheet (`make datasheet`, doc/datasheet_sky130.md) and the circuit faults (tests/faults, doc/faults.md) | built; `make check-datasheet` and signoff's faults check in CI |
| the SG13G2 layout and LEF | not built yet: see signoff/pending |

doc/design_review.rst lists each design-review finding, its severity
and what covers it.
