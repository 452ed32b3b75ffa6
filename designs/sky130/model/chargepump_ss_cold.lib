* chargepump_ss_cold.lib: written by python -m hoglet.model_card from signoff run signoff/chargepump_sky130.toml on b2eb8bb; do not edit
* the behavioural model at ss_cold (designs/sky130/chargepump.va); each parameter names its figures
.model chargepump_card chargepump_va
+ vlo=0.35  $ the corner's vlo
+ vhi=1.45  $ the corner's vhi
+ iref=1e-05  $ the corner's iref
+ iup=9.9911895e-06  $ iout.iup_mid_ua
+ idn=1.00036927e-05  $ iout.idn_mid_ua
+ rup=73378682.3  $ iout.rout_up_mohm
+ rdn=47836451.4  $ iout.rout_dn_mohm
+ kup=0.0762346863  $ iout.mismatch_max_pct, iout.ipump_dev_max_pct
+ kdn=0.0866713964  $ iout.mismatch_max_pct, iout.ipump_dev_max_pct
+ trup=2.63029867e-08  $ charge_small.gs_u2_pct, charge.gup_mid_pct
+ tdup_lo=1.63836785e-09  $ charge.gup_lo_pct
+ tdup_mid=-5.03751481e-10  $ charge.gup_mid_pct
+ tdup_hi=-2.48850154e-09  $ charge.gup_hi_pct
+ trdn=2.93363421e-08  $ charge_small.gs_d2_pct, charge.gdn_mid_pct
+ tddn_lo=-4.97422706e-09  $ charge.gdn_lo_pct
+ tddn_mid=-2.71645161e-09  $ charge.gdn_mid_pct
+ tddn_hi=-1.0374323e-09  $ charge.gdn_hi_pct
+ qlo=2.95722838e-15  $ charge.qnet_lo_fc less the ramps
+ qmid=1.5595568e-15  $ charge.qnet_mid_fc less the ramps
+ qhi=-1.46423663e-16  $ charge.qnet_hi_fc less the ramps
+ idd=2.31960944e-05  $ charge.idd_avg_ua less the up ramp
+ ileak_lo=-1.673899e-11  $ leak.il_lo_a (85 C)
+ ileak_mid=5.052319e-11  $ leak.il_mid_a (85 C)
+ ileak_hi=6.312566e-11  $ leak.il_hi_a (85 C)
