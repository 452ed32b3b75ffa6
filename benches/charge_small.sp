* charge_small: the charge step for phase errors of 0.1 and 0.2 ns, either sign, at mid-window
* (second review of the plan, case 1: a pump whose sides need longer than tpulse to turn on gives no
* charge for small errors, a dead zone that the 1 ns step of the charge bench does not see). Five
* pumps at mid-window: kmi locked, u1 and u2 with UP leading by 0.1 and 0.2 ns, d1 and d2 with DN
* leading. Each step, less the locked pump's net charge, is held to iref x error; figures from the
* fourth cycle from rest, time step at most tedge. Charge into OUT is minus the integral of i(vm*).
.param vmid = {(vlo + vhi) / 2}
.param per = {1 / fref}
.param t0 = 20n
.param t8 = {3 * per}
.param tend = {4 * per}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vupk upk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tpulse} {per})
vdnk dnk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tpulse} {per})
vup1 up1 0 pulse(0 {vdd} {t0 - 0.1n} {tedge} {tedge} {tpulse + 0.1n} {per})
vdn1 dn1 0 pulse(0 {vdd} {t0 - 0.1n} {tedge} {tedge} {tpulse + 0.1n} {per})
vup2 up2 0 pulse(0 {vdd} {t0 - 0.2n} {tedge} {tedge} {tpulse + 0.2n} {per})
vdn2 dn2 0 pulse(0 {vdd} {t0 - 0.2n} {tedge} {tedge} {tpulse + 0.2n} {per})
vmi omi 0 {vmid}
irkmi vref ibkmi {iref}
vmkmi omi okmi 0
xkmi vdd 0 ibkmi upk dnk okmi chargepump
iru1 vref ibu1 {iref}
vmu1 omi ou1 0
xu1 vdd 0 ibu1 up1 dnk ou1 chargepump
iru2 vref ibu2 {iref}
vmu2 omi ou2 0
xu2 vdd 0 ibu2 up2 dnk ou2 chargepump
ird1 vref ibd1 {iref}
vmd1 omi od1 0
xd1 vdd 0 ibd1 upk dn1 od1 chargepump
ird2 vref ibd2 {iref}
vmd2 omi od2 0
xd2 vdd 0 ibd2 upk dn2 od2 chargepump
* reltol 1e-5: at the default 1e-3 a step's error moved by up to 22 points; KLU for speed
* (doc/benches.md)
.options reltol=1e-5 klu
.tran {tedge} {tend} 0 {tedge}
.meas tran ikmi integ i(vmkmi) from={t8} to={tend}
.meas tran iu1 integ i(vmu1) from={t8} to={tend}
.meas tran iu2 integ i(vmu2) from={t8} to={tend}
.meas tran id1 integ i(vmd1) from={t8} to={tend}
.meas tran id2 integ i(vmd2) from={t8} to={tend}
.meas tran gs_u1_pct param='100 * abs((ikmi - iu1) - iref * 0.1n) / (iref * 0.1n)'
.meas tran gs_u2_pct param='100 * abs((ikmi - iu2) - iref * 0.2n) / (iref * 0.2n)'
.meas tran gs_d1_pct param='100 * abs((id1 - ikmi) - iref * 0.1n) / (iref * 0.1n)'
.meas tran gs_d2_pct param='100 * abs((id2 - ikmi) - iref * 0.2n) / (iref * 0.2n)'
.meas tran qgain_small_err_max_pct param='max(max(gs_u1_pct, gs_u2_pct), max(gs_d1_pct, gs_d2_pct))'
.end
