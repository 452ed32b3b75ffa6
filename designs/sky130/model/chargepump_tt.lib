* chargepump_tt.lib: written by python -m hoglet.model_card from signoff run signoff/chargepump_sky130.toml on b2eb8bb; do not edit
* the behavioural model at tt (designs/sky130/chargepump.va); each parameter names its figures
.model chargepump_card chargepump_va
+ vlo=0.35  $ the corner's vlo
+ vhi=1.45  $ the corner's vhi
+ iref=1e-05  $ the corner's iref
+ iup=9.99783186e-06  $ iout.iup_mid_ua
+ idn=1.00037299e-05  $ iout.idn_mid_ua
+ rup=111791873  $ iout.rout_up_mohm
+ rdn=63124825.7  $ iout.rout_dn_mohm
+ kup=0.0788043198  $ iout.mismatch_max_pct, iout.ipump_dev_max_pct
+ kdn=0.088646808  $ iout.mismatch_max_pct, iout.ipump_dev_max_pct
+ trup=1.93213486e-08  $ charge_small.gs_u2_pct, charge.gup_mid_pct
+ tdup_lo=1.30862659e-09  $ charge.gup_lo_pct
+ tdup_mid=-5.79940091e-10  $ charge.gup_mid_pct
+ tdup_hi=-2.91575239e-09  $ charge.gup_hi_pct
+ trdn=1.29678581e-08  $ charge_small.gs_d2_pct, charge.gdn_mid_pct
+ tddn_lo=-1.64110043e-09  $ charge.gdn_lo_pct
+ tddn_mid=-5.47603461e-10  $ charge.gdn_mid_pct
+ tddn_hi=3.30479126e-10  $ charge.gdn_hi_pct
+ qlo=2.44750657e-15  $ charge.qnet_lo_fc less the ramps
+ qmid=7.86696415e-16  $ charge.qnet_mid_fc less the ramps
+ qhi=-1.46292337e-15  $ charge.qnet_hi_fc less the ramps
+ idd=2.35034464e-05  $ charge.idd_avg_ua less the up ramp
+ ileak_lo=-1.676769e-11  $ leak.il_lo_a (85 C)
+ ileak_mid=4.901843e-11  $ leak.il_mid_a (85 C)
+ ileak_hi=6.251856e-11  $ leak.il_hi_a (85 C)
