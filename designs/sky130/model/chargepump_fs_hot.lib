* chargepump_fs_hot.lib: written by python -m hoglet.model_card from signoff run signoff/chargepump_sky130.toml on b2eb8bb; do not edit
* the behavioural model at fs_hot (designs/sky130/chargepump.va); each parameter names its figures
.model chargepump_card chargepump_va
+ vlo=0.35  $ the corner's vlo
+ vhi=1.45  $ the corner's vhi
+ iref=1e-05  $ the corner's iref
+ iup=1.00012515e-05  $ iout.iup_mid_ua
+ idn=1.00033883e-05  $ iout.idn_mid_ua
+ rup=155197848  $ iout.rout_up_mohm
+ rdn=68903025.3  $ iout.rout_dn_mohm
+ kup=0.0891380213  $ iout.mismatch_max_pct, iout.ipump_dev_max_pct
+ kdn=0.0950397764  $ iout.mismatch_max_pct, iout.ipump_dev_max_pct
+ trup=1.31729744e-08  $ charge_small.gs_u2_pct, charge.gup_mid_pct
+ tdup_lo=1.40541523e-09  $ charge.gup_lo_pct
+ tdup_mid=-1.65629425e-11  $ charge.gup_mid_pct
+ tdup_hi=-1.15977909e-09  $ charge.gup_hi_pct
+ trdn=4.50096205e-08  $ charge_small.gs_d2_pct, charge.gdn_mid_pct
+ tddn_lo=-1.21320612e-08  $ charge.gdn_lo_pct
+ tddn_mid=-8.60044994e-09  $ charge.gdn_mid_pct
+ tddn_hi=-5.55682073e-09  $ charge.gdn_hi_pct
+ qlo=3.80534741e-15  $ charge.qnet_lo_fc less the ramps
+ qmid=1.94525363e-15  $ charge.qnet_mid_fc less the ramps
+ qhi=-2.10358872e-16  $ charge.qnet_hi_fc less the ramps
+ idd=2.43282718e-05  $ charge.idd_avg_ua less the up ramp
+ ileak_lo=-1.676771e-11  $ leak.il_lo_a (85 C)
+ ileak_mid=4.755818e-11  $ leak.il_mid_a (85 C)
+ ileak_hi=6.192478e-11  $ leak.il_hi_a (85 C)
