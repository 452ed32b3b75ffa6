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

`.ci/run` does all of it from a clean clone: installs what it uses, `make`, `make test`,
`make check-rings`, `make check-prediction`, both signoff runs (each with its time), `make
check-wiring` (the sizing's wiring estimate against the sign-off's extraction), and prints
signoff/pending, its wall time and its CPU time.

## Size your own pump

Write a specification like specs/cp_10u.toml (`hoglet size --help` lists its keys and units), size
it for a kit, and run a bench on the result. For a 25 uA pump on SKY130 with a 0.4 to 1.4 V window:

    cp specs/cp_10u.toml my.toml        # then set pump_current_ua = 25.0, window_lo_v = 0.4,
                                        # window_hi_v = 1.4 under [kit.sky130]
    make tables                         # once: the gm/ID tables the tool sizes from
    .venv/bin/hoglet size my.toml --kit sky130 --out build/my
    signoff sim signoff/chargepump_sky130.toml iout --corner tt --schematic

The last line simulates the committed pump; to simulate yours, point the `schematic` of the
configuration's chargepump cell and its `[spice] include` at build/my/chargepump.spice and
build/my/pump.param in a copy of the configuration. build/my/sizing.json holds every size, the
headroom and mismatch budgets, and the predicted figures that `make check-prediction` holds
against the benches. A window that leaves too little headroom, or a current outside 1 to 50 uA,
is refused with the limit and the devices it concerns.

## What is built

| part | state |
|---|---|
| the whole SKY130 pump drawn from the floorplan its sizing record holds (`make layout`, `hoglet layout`): five rows of guarded cells wired over the cells on met3 and met4, 5730 um2, build/sky130/chargepump.gds | drawn; drc, lvs and pex pass in signoff; rows read on the extracted netlist (signoff/pending lists what misses); doc/layout.md |
| cp_psrc (MP with MPR) and cp_nsrc (MN with MNR and MNI): the block's common-centroid source arrays with their dummy frame and guard ring | drawn; drc, lvs, pex pass in signoff; `make check-rings` |
| gm/ID tables and Pelgrom fits of both kits (`make tables`), lookups (`hoglet lookup`) | built; doc/kits.md |
| the whole pump on SKY130: sized schematic from specs/cp_10u.toml (`hoglet size`) | sized; designs/sky130/ |
| benches: iout (one pump, UP on then DN on), charge and charge_small (one pump a level through a sequence of cycles, reltol 1e-5), leak, powerup | built; doc/benches.md |
| the pre-layout check (`make prelayout`): the charge benches at tt on the schematic with the sizing's wiring estimate | built, outside CI; doc/layout.md (Wiring) |
| the turn-on plan and study | doc/turn-on-plan.md, with the findings of its review in doc/design_review.rst; attempts 1 to 5 and the compact block's CKNC trim in doc/turn-on-study.md |
| the SG13G2 pump: the same description sized from specs/cp_10u.toml | sized; signoff holds its schematic to every row (signoff/pending lists what misses) |
| the sizing's proof: tests/cases/grid_*.toml, `make check-prediction`, `make proof` | built; doc/proof.md |
| the SG13G2 layout, the LEFs, Verilog-A, the three circuit faults | not built yet: see signoff/pending |

doc/design_review.rst lists each design-review finding, its severity
and what covers it.
