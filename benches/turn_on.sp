* turn_on: the charge each side gives OUT in one long pulse, and what its turn-on takes, at vlo, mid, vhi
* The turn-on study's bench (doc/turn-on-study.md), not a sign-off bench. Six pumps, each side alone
* at each window point, on for tlong (60 ns, long enough for node A or B to reach its on-level);
* the charge into OUT in the fifth cycle, less iref x tlong, is what the turn-on took from the pump
* (the turn-off returns nothing to OUT: SW1 and SW2 take A and B back to VBUF). tpulse is unused.
.param vmid = {(vlo + vhi) / 2}
.param per = {1 / fref}
.param t0 = 20n
.param tlong = 60n
.param t8 = {4 * per}
.param tend = {5 * per}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vzero zero 0 0
vupk upk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tlong} {per})
vdnk dnk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tlong} {per})
vlo olo 0 {vlo}
vmi omi 0 {vmid}
vhi ohi 0 {vhi}
iru1 vref ibu1 {iref}
vmu1 olo ou1 0
xu1 vdd 0 ibu1 upk zero ou1 chargepump
iru2 vref ibu2 {iref}
vmu2 omi ou2 0
xu2 vdd 0 ibu2 upk zero ou2 chargepump
iru3 vref ibu3 {iref}
vmu3 ohi ou3 0
xu3 vdd 0 ibu3 upk zero ou3 chargepump
ird1 vref ibd1 {iref}
vmd1 olo od1 0
xd1 vdd 0 ibd1 zero dnk od1 chargepump
ird2 vref ibd2 {iref}
vmd2 omi od2 0
xd2 vdd 0 ibd2 zero dnk od2 chargepump
ird3 vref ibd3 {iref}
vmd3 ohi od3 0
xd3 vdd 0 ibd3 zero dnk od3 chargepump
.tran {tedge} {tend} 0 {tedge}
.meas tran iu1 integ i(vmu1) from={t8} to={tend}
.meas tran iu2 integ i(vmu2) from={t8} to={tend}
.meas tran iu3 integ i(vmu3) from={t8} to={tend}
.meas tran id1 integ i(vmd1) from={t8} to={tend}
.meas tran id2 integ i(vmd2) from={t8} to={tend}
.meas tran id3 integ i(vmd3) from={t8} to={tend}
.meas tran qup_lo_fc param='-iu1 * 1e15'
.meas tran qup_mid_fc param='-iu2 * 1e15'
.meas tran qup_hi_fc param='-iu3 * 1e15'
.meas tran qdn_lo_fc param='id1 * 1e15'
.meas tran qdn_mid_fc param='id2 * 1e15'
.meas tran qdn_hi_fc param='id3 * 1e15'
.meas tran lost_up_lo_fc param='iref * (tlong + tedge) * 1e15 - qup_lo_fc'
.meas tran lost_up_mid_fc param='iref * (tlong + tedge) * 1e15 - qup_mid_fc'
.meas tran lost_up_hi_fc param='iref * (tlong + tedge) * 1e15 - qup_hi_fc'
.meas tran lost_dn_lo_fc param='iref * (tlong + tedge) * 1e15 - qdn_lo_fc'
.meas tran lost_dn_mid_fc param='iref * (tlong + tedge) * 1e15 - qdn_mid_fc'
.meas tran lost_dn_hi_fc param='iref * (tlong + tedge) * 1e15 - qdn_hi_fc'
.end
