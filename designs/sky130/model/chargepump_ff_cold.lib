* chargepump_ff_cold.lib: written by python -m hoglet.model_card from signoff run signoff/chargepump_sky130.toml on b2eb8bb; do not edit
* the behavioural model at ff_cold (designs/sky130/chargepump.va); each parameter names its figures
.model chargepump_card chargepump_va
+ vlo=0.35  $ the corner's vlo
+ vhi=1.45  $ the corner's vhi
+ iref=1e-05  $ the corner's iref
+ iup=9.99369169e-06  $ iout.iup_mid_ua
+ idn=1.00052117e-05  $ iout.idn_mid_ua
+ rup=105103456  $ iout.rout_up_mohm
+ rdn=40971374.8  $ iout.rout_dn_mohm
+ kup=0.071917277  $ iout.mismatch_max_pct, iout.ipump_dev_max_pct
+ kdn=0.0869868955  $ iout.mismatch_max_pct, iout.ipump_dev_max_pct
+ trup=3.46380781e-09  $ charge_small.gs_u2_pct, charge.gup_mid_pct
+ tdup_lo=2.3192497e-09  $ charge.gup_lo_pct
+ tdup_mid=1.90099907e-09  $ charge.gup_mid_pct
+ tdup_hi=1.48191485e-09  $ charge.gup_hi_pct
+ trdn=2.7894729e-09  $ charge_small.gs_d2_pct, charge.gdn_mid_pct
+ tddn_lo=1.44541621e-09  $ charge.gdn_lo_pct
+ tddn_mid=1.73292024e-09  $ charge.gdn_mid_pct
+ tddn_hi=1.95772132e-09  $ charge.gdn_hi_pct
+ qlo=-7.40225801e-16  $ charge.qnet_lo_fc less the ramps
+ qmid=1.99697724e-16  $ charge.qnet_mid_fc less the ramps
+ qhi=9.31541543e-16  $ charge.qnet_hi_fc less the ramps
+ idd=2.3518237e-05  $ charge.idd_avg_ua less the up ramp
+ ileak_lo=-1.680125e-11  $ leak.il_lo_a (85 C)
+ ileak_mid=4.728184e-11  $ leak.il_mid_a (85 C)
+ ileak_hi=6.152509e-11  $ leak.il_hi_a (85 C)
