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

`.ci/run` does all of it from a clean clone: installs what it uses, `make`, `make test`, both
signoff runs, and prints signoff/pending, its wall time and its CPU time.

## What is built

| part | state |
|---|---|
| cp_psrc: MP and its bias twin, common centroid, n-tap ring (SKY130) | drawn; drc, lvs, pex pass in signoff |
| cp_nsrc: MN and its bias twin, common centroid, p-tap ring (SKY130) | drawn; drc, lvs, pex pass in signoff |
| gm/ID tables and Pelgrom fits of both kits (`make tables`), lookups (`hoglet lookup`) | built; doc/kits.md |
| the whole pump on SKY130: sized schematic from specs/cp_10u.toml (`hoglet size`) | sized; signoff holds the schematic to every row: all met but charge_settled at ss_cold; no layout yet (signoff/pending) |
| benches: iout (one pump, UP on then DN on), charge, charge_small (both at reltol 1e-5), leak, powerup | built; doc/benches.md |
| the turn-on plan and study | doc/turn-on-plan.md (reviewed, doc/design_review.rst); attempts 1 to 3 in doc/turn-on-study.md |
| the pump's layout, LEF, Verilog-A, faults, SG13G2 pump | not built yet: see signoff/pending |

The sizes of the two source-pair cells are first estimates (designs/sky130/sources.toml), not yet
taken from the sizing tool. doc/design_review.rst lists each design-review finding, its severity
and what covers it.
