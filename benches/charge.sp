* charge: net charge into OUT a locked cycle, the charge step for a phase error, and VDD current
* Eleven pumps in one transient at fref, each with OUT held by a source (vlo, mid-window, vhi) and
* each side on for tpulse a cycle (the PFD's overlap, designs/KIT/pump.param), edges tedge, time
* step at most tedge:
*   k*  locked, no phase error, at lo, mid, hi      u*, d*  UP (DN) leading by tphase at lo, mid, hi
*   ua, da  each side alone at mid                  kmi has its own VDD source for idd_avg_ua
* The small phase errors of the second review's case 1 are in benches/charge_small.sp.
* Charge into OUT is positive: a pump's up current leaves its OUT through vm* toward the holding
* source, so the charge into OUT is minus the integral of i(vm*). Four cycles from rest; figures
* from the last. Settling (second review, case 3): from the lock pumps' last three cycles,
* d1 = q3 - q2, d2 = q4 - q3 and r = d2 / d1, the drift still to come is d2 r / (1 - r) for
* abs(r) < 1; both changes under 0.005 fC count as settled (drift abs(d2)); otherwise 999 fC, a
* run that has not settled in its fixed count of cycles.
.param vmid = {(vlo + vhi) / 2}
.param per = {1 / fref}
.param t0 = 20n
.param t6 = {per}
.param t7 = {2 * per}
.param t8 = {3 * per}
.param tend = {4 * per}
.param qe1 = {iref * tphase}
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
vref vref 0 {vdd}
vzero zero 0 0
vupk upk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tpulse} {per})
vdnk dnk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tpulse} {per})
vupl upl 0 pulse(0 {vdd} {t0 - tphase} {tedge} {tedge} {tpulse + tphase} {per})
vdnl dnl 0 pulse(0 {vdd} {t0 - tphase} {tedge} {tedge} {tpulse + tphase} {per})
vlo olo 0 {vlo}
vmi omi 0 {vmid}
vhi ohi 0 {vhi}
* locked
irklo vref ibklo {iref}
vmklo olo oklo 0
xklo vdd 0 ibklo upk dnk oklo chargepump
irkmi vref ibkmi {iref}
vmkmi omi okmi 0
xkmi vddm 0 ibkmi upk dnk okmi chargepump
irkhi vref ibkhi {iref}
vmkhi ohi okhi 0
xkhi vdd 0 ibkhi upk dnk okhi chargepump
* UP leading by tphase
irulo vref ibulo {iref}
vmulo olo oulo 0
xulo vdd 0 ibulo upl dnk oulo chargepump
irumi vref ibumi {iref}
vmumi omi oumi 0
xumi vdd 0 ibumi upl dnk oumi chargepump
iruhi vref ibuhi {iref}
vmuhi ohi ouhi 0
xuhi vdd 0 ibuhi upl dnk ouhi chargepump
* DN leading by tphase
irdlo vref ibdlo {iref}
vmdlo olo odlo 0
xdlo vdd 0 ibdlo upk dnl odlo chargepump
irdmi vref ibdmi {iref}
vmdmi omi odmi 0
xdmi vdd 0 ibdmi upk dnl odmi chargepump
irdhi vref ibdhi {iref}
vmdhi ohi odhi 0
xdhi vdd 0 ibdhi upk dnl odhi chargepump
* each side alone
irua vref ibua {iref}
vmua omi oua 0
xua vdd 0 ibua upk zero oua chargepump
irda vref ibda {iref}
vmda omi oda 0
xda vdd 0 ibda zero dnk oda chargepump
* reltol 1e-5: at the default 1e-3 net charge moved by 0.5 fC with the deck's make-up and the
* drift figures read the solver; KLU: 1.6 times faster on SKY130, the same figures (doc/benches.md)
.options reltol=1e-5 klu
.tran {tedge} {tend} 0 {tedge}
.meas tran iklo integ i(vmklo) from={t7} to={t8}
.meas tran ikmi integ i(vmkmi) from={t7} to={t8}
.meas tran ikhi integ i(vmkhi) from={t7} to={t8}
.meas tran iklo6 integ i(vmklo) from={t6} to={t7}
.meas tran ikmi6 integ i(vmkmi) from={t6} to={t7}
.meas tran ikhi6 integ i(vmkhi) from={t6} to={t7}
.meas tran iklo8 integ i(vmklo) from={t8} to={tend}
.meas tran ikmi8 integ i(vmkmi) from={t8} to={tend}
.meas tran ikhi8 integ i(vmkhi) from={t8} to={tend}
.meas tran iulo integ i(vmulo) from={t8} to={tend}
.meas tran iumi integ i(vmumi) from={t8} to={tend}
.meas tran iuhi integ i(vmuhi) from={t8} to={tend}
.meas tran idlo integ i(vmdlo) from={t8} to={tend}
.meas tran idmi integ i(vmdmi) from={t8} to={tend}
.meas tran idhi integ i(vmdhi) from={t8} to={tend}
.meas tran iua integ i(vmua) from={t8} to={tend}
.meas tran ida integ i(vmda) from={t8} to={tend}
.meas tran iddm avg i(vddm) from={t8} to={tend}
.meas tran qnet_lo_fc param='-iklo8 * 1e15'
.meas tran qnet_mid_fc param='-ikmi8 * 1e15'
.meas tran qnet_hi_fc param='-ikhi8 * 1e15'
.meas tran qnet_max_fc param='max(abs(qnet_lo_fc), max(abs(qnet_mid_fc), abs(qnet_hi_fc)))'
.meas tran qup_mid_fc param='-iua * 1e15'
.meas tran qdn_mid_fc param='-ida * 1e15'
.meas tran gup_lo_pct param='100 * abs((iklo8 - iulo) - qe1) / qe1'
.meas tran gup_mid_pct param='100 * abs((ikmi8 - iumi) - qe1) / qe1'
.meas tran gup_hi_pct param='100 * abs((ikhi8 - iuhi) - qe1) / qe1'
.meas tran gdn_lo_pct param='100 * abs((idlo - iklo8) - qe1) / qe1'
.meas tran gdn_mid_pct param='100 * abs((idmi - ikmi8) - qe1) / qe1'
.meas tran gdn_hi_pct param='100 * abs((idhi - ikhi8) - qe1) / qe1'
.meas tran qgain_err_max_pct param='max(max(max(gup_lo_pct, gup_mid_pct), max(gup_hi_pct, gdn_lo_pct)), max(gdn_mid_pct, gdn_hi_pct))'
.meas tran idd_avg_ua param='-iddm * 1e6'
.meas tran dlo1 param='(iklo - iklo6) * 1e15'
.meas tran dlo2 param='(iklo8 - iklo) * 1e15'
.meas tran dmi1 param='(ikmi - ikmi6) * 1e15'
.meas tran dmi2 param='(ikmi8 - ikmi) * 1e15'
.meas tran dhi1 param='(ikhi - ikhi6) * 1e15'
.meas tran dhi2 param='(ikhi8 - ikhi) * 1e15'
.meas tran qdrift_lo_fc param='(abs(dlo1) < 0.005 && abs(dlo2) < 0.005) ? abs(dlo2) : (abs(dlo2) < abs(dlo1) ? abs(dlo2 * (dlo2 / dlo1) / (1 - dlo2 / dlo1)) : 999)'
.meas tran qdrift_mid_fc param='(abs(dmi1) < 0.005 && abs(dmi2) < 0.005) ? abs(dmi2) : (abs(dmi2) < abs(dmi1) ? abs(dmi2 * (dmi2 / dmi1) / (1 - dmi2 / dmi1)) : 999)'
.meas tran qdrift_hi_fc param='(abs(dhi1) < 0.005 && abs(dhi2) < 0.005) ? abs(dhi2) : (abs(dhi2) < abs(dhi1) ? abs(dhi2 * (dhi2 / dhi1) / (1 - dhi2 / dhi1)) : 999)'
.meas tran qdrift_max_fc param='max(qdrift_lo_fc, max(qdrift_mid_fc, qdrift_hi_fc))'
.end
