# Faults the sign-off must catch (SKY130)

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project, rebuilds
there with `make layout` (sizing, generator, then Magic's extraction in the sign-off), and runs the
one row that must catch it at the six corners. The sizing predicts each fault's effect on its row
before it is run (designs/sky130/sizing.json, `predictions.faults`); the measured figure stands
beside it below. The design is never changed so that a fault gets caught.

| fault | what the patch plants | row | predicted by the sizing | measured after extraction | caught |
|---|---|---|---|---|---|
| cascode_min_length | every cascode at the kit's least L, 0.15 um instead of 0.5 um | mismatch_window (2 %) | 5.14 % | 1.07 to 2.80 %, ss_cold worst | yes, at ss_cold |
| up_source_narrow | half of MP's units left off its drain bus in cp_psrc | mismatch_window (2 %) | 66.7 % | 64.9 to 65.5 % (Iup 5.09 uA at tt) | yes |
| buffer_node_a_open | SW1 joined to a net of its own instead of node A | net_charge (3 fC) | little change, not caught | 5.17 to 14.18 fC, sf_hot worst | yes |
| lookup_swap | the tables' lookup hands each device the other's | `make check-prediction` | misses far over 15 % | check-prediction: FAIL | yes |

Runs: the faults check of `signoff run signoff/chargepump_sky130.toml --only faults` on the
working tree over 826de95 (each fault's row at the six corners of its patched, rebuilt and
extracted copy); Iup under up_source_narrow from `signoff sim ... iout --corner tt` on a copy
with the patch applied by hand. CI runs all four in the sign-off's faults check.

Two predictions were wrong in size or in kind. The short cascodes' mismatch is predicted at 5.14 %
against 1.18 % measured at tt: the fault's prediction reads each side's output resistance from
the tables at the sizing's target operating point, not from the solve of the pump as drawn that
the prediction proof now uses (doc/proof.md), so the fault is caught by less margin than
predicted, at one corner. Opening SW1's
net was expected to move net charge little, since the pre-charge from ARS sets node A at each
turn-on; it reads 5.17 to 14.18 fC against 2.15 fC at worst for the committed block, so node A,
held by nothing while UP is low, no longer starts each turn-on where the pre-charge window can set
it. Which way A drifts between pulses was not probed. The row catches both
(signoff/pending, hoglet:miss:faults/sky130_predictions).
