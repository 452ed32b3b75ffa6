* turn_on: what each side gives OUT alone in its lock pulse, and its turn-on at mid-window
* The turn-on study's bench (doc/turn-on-study.md), not a sign-off bench. Six pumps, each side alone
* at vlo, mid and vhi for tpulse a cycle, give q_up_*_fc and q_dn_*_fc (charge into OUT in the fifth
* cycle; iref x (tpulse + tedge) would be a side that turns on at once). Two more pumps at mid, each
* side alone for 20 ns, give the turn-on's waveform figures: the time from the edge to 90 % of
* iref, each bias node's largest excursion in the 3 ns after the edge, node A (B) at the end of its
* pre-charge window against its level 15 ns into the pulse, the reservoir's droop, the source
* node's swing, and VBUF's distance from OUT just before the edge.
.param vmid = {(vlo + vhi) / 2}
.param per = {1 / fref}
.param t0 = 20n
.param tlong = 20n
.param t8 = {4 * per}
.param tend = {5 * per}
.param te = {t8 + t0}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vzero zero 0 0
vupk upk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tpulse} {per})
vdnk dnk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tpulse} {per})
vupl upl 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tlong} {per})
vdnl dnl 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tlong} {per})
vlo olo 0 {vlo}
vmi omi 0 {vmid}
vhi ohi 0 {vhi}
* each side alone for tpulse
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
* each side alone for 20 ns at mid
irul vref ibul {iref}
vmul omi oul 0
xul vdd 0 ibul upl zero oul chargepump
irdl vref ibdl {iref}
vmdl omi odl 0
xdl vdd 0 ibdl zero dnl odl chargepump
.options reltol=1e-5
.tran {tedge} {tend} 0 {tedge}
.meas tran qu1 integ i(vmu1) from={t8} to={tend}
.meas tran qu2 integ i(vmu2) from={t8} to={tend}
.meas tran qu3 integ i(vmu3) from={t8} to={tend}
.meas tran qd1 integ i(vmd1) from={t8} to={tend}
.meas tran qd2 integ i(vmd2) from={t8} to={tend}
.meas tran qd3 integ i(vmd3) from={t8} to={tend}
.meas tran q_up_lo_fc param='-qu1 * 1e15'
.meas tran q_up_mid_fc param='-qu2 * 1e15'
.meas tran q_up_hi_fc param='-qu3 * 1e15'
.meas tran q_dn_lo_fc param='qd1 * 1e15'
.meas tran q_dn_mid_fc param='qd2 * 1e15'
.meas tran q_dn_hi_fc param='qd3 * 1e15'
.meas tran tu90 when i(vmul)=-9u fall=1 from={te} to={te + tlong}
.meas tran td90 when i(vmdl)=9u rise=1 from={te} to={te + tlong}
.meas tran t90_up_ns param='(tu90 - te) * 1e9'
.meas tran t90_dn_ns param='(td90 - te) * 1e9'
.meas tran vbp0 find v(xul.vbp) at={te}
.meas tran vbphi max v(xul.vbp) from={te} to={te + 3n}
.meas tran vbplo min v(xul.vbp) from={te} to={te + 3n}
.meas tran vbpc0 find v(xul.vbpc) at={te}
.meas tran vbpchi max v(xul.vbpc) from={te} to={te + 3n}
.meas tran vbpclo min v(xul.vbpc) from={te} to={te + 3n}
.meas tran vbn0 find v(ibdl) at={te}
.meas tran vbnhi max v(ibdl) from={te} to={te + 3n}
.meas tran vbnlo min v(ibdl) from={te} to={te + 3n}
.meas tran vbnc0 find v(xdl.vbnc) at={te}
.meas tran vbnchi max v(xdl.vbnc) from={te} to={te + 3n}
.meas tran vbnclo min v(xdl.vbnc) from={te} to={te + 3n}
.meas tran vbp_kick_mv param='1e3 * max(vbphi - vbp0, vbp0 - vbplo)'
.meas tran vbpc_kick_mv param='1e3 * max(vbpchi - vbpc0, vbpc0 - vbpclo)'
.meas tran vbn_kick_mv param='1e3 * max(vbnhi - vbn0, vbn0 - vbnlo)'
.meas tran vbnc_kick_mv param='1e3 * max(vbnchi - vbnc0, vbnc0 - vbnclo)'
.meas tran a1 find v(xul.a) at={te + 1n}
.meas tran a15 find v(xul.a) at={te + 15n}
.meas tran b1 find v(xdl.b) at={te + 1n}
.meas tran b15 find v(xdl.b) at={te + 15n}
.meas tran ars0 find v(xul.ars) at={te}
.meas tran ars1 find v(xul.ars) at={te + 1n}
.meas tran brs0 find v(xdl.brs) at={te}
.meas tran brs1 find v(xdl.brs) at={te + 1n}
.meas tran a_gap_mv param='1e3 * (a15 - a1)'
.meas tran b_gap_mv param='1e3 * (b1 - b15)'
.meas tran ars_droop_mv param='1e3 * (ars0 - ars1)'
.meas tran brs_droop_mv param='1e3 * (brs1 - brs0)'
* PS and NS: the source's swing from its rest to its on-level
.meas tran ps0 find v(xul.ps) at={te - 1n}
.meas tran ps15 find v(xul.ps) at={te + 15n}
.meas tran ns0 find v(xdl.ns) at={te - 1n}
.meas tran ns15 find v(xdl.ns) at={te + 15n}
.meas tran ps_swing_mv param='1e3 * (ps15 - ps0)'
.meas tran ns_swing_mv param='1e3 * (ns0 - ns15)'
.meas tran vbufu find v(xul.vbuf) at={te - 1n}
.meas tran vbufd find v(xdl.vbuf) at={te - 1n}
.meas tran vbuf_up_mv param='1e3 * (vbufu - vmid)'
.meas tran vbuf_dn_mv param='1e3 * (vbufd - vmid)'
.end
