* charge_small: the charge step for phase errors of 0.1 and 0.2 ns, either sign, at mid-window
* (second review of the plan, case 1: a pump whose sides need longer than tpulse to turn on gives no
* charge for small errors, a dead zone that the 1 ns step of the charge bench does not see). One pump
* with OUT held at mid-window runs twelve cycles, as benches/charge.sp:
*   cycles 1-4  locked from rest       cycle 5  UP leading by 0.1 ns    cycle 7   DN leading by 0.1 ns
*   cycle 9     UP leading by 0.2 ns   cycle 11 DN leading by 0.2 ns    cycles 6, 8, 10, 12 locked
* UP and DN are written out cycle by cycle, as in benches/charge.sp. Each step, less the mean of
* the locked cycles either side of it, is held to iref x error. Charge into OUT: the vm current,
* reversed, charges 1 fF (q, 1 V per fC); cycle n's charge is q(n per) - q((n-1) per).
.param vmid = {(vlo + vhi) / 2}
.param per = {1 / fref}
.param t0 = 20n
.param e1 = 0.1n
.param e2 = 0.2n
.param q1 = {iref * e1 * 1e15}
.param q2 = {iref * e2 * 1e15}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vup up 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd} {t0 + tedge + tpulse} {vdd} {t0 + 2 * tedge + tpulse} 0
+ {t0 + 1 * per} 0 {t0 + 1 * per + tedge} {vdd} {t0 + 1 * per + tedge + tpulse} {vdd}
+ {t0 + 1 * per + 2 * tedge + tpulse} 0 {t0 + 2 * per} 0 {t0 + 2 * per + tedge} {vdd}
+ {t0 + 2 * per + tedge + tpulse} {vdd} {t0 + 2 * per + 2 * tedge + tpulse} 0 {t0 + 3 * per} 0
+ {t0 + 3 * per + tedge} {vdd} {t0 + 3 * per + tedge + tpulse} {vdd}
+ {t0 + 3 * per + 2 * tedge + tpulse} 0 {t0 + 4 * per - e1} 0 {t0 + 4 * per - e1 + tedge} {vdd}
+ {t0 + 4 * per + tedge + tpulse} {vdd} {t0 + 4 * per + 2 * tedge + tpulse} 0 {t0 + 5 * per} 0
+ {t0 + 5 * per + tedge} {vdd} {t0 + 5 * per + tedge + tpulse} {vdd}
+ {t0 + 5 * per + 2 * tedge + tpulse} 0 {t0 + 6 * per} 0 {t0 + 6 * per + tedge} {vdd}
+ {t0 + 6 * per + tedge + tpulse} {vdd} {t0 + 6 * per + 2 * tedge + tpulse} 0 {t0 + 7 * per} 0
+ {t0 + 7 * per + tedge} {vdd} {t0 + 7 * per + tedge + tpulse} {vdd}
+ {t0 + 7 * per + 2 * tedge + tpulse} 0 {t0 + 8 * per - e2} 0 {t0 + 8 * per - e2 + tedge} {vdd}
+ {t0 + 8 * per + tedge + tpulse} {vdd} {t0 + 8 * per + 2 * tedge + tpulse} 0 {t0 + 9 * per} 0
+ {t0 + 9 * per + tedge} {vdd} {t0 + 9 * per + tedge + tpulse} {vdd}
+ {t0 + 9 * per + 2 * tedge + tpulse} 0 {t0 + 10 * per} 0 {t0 + 10 * per + tedge} {vdd}
+ {t0 + 10 * per + tedge + tpulse} {vdd} {t0 + 10 * per + 2 * tedge + tpulse} 0 {t0 + 11 * per} 0
+ {t0 + 11 * per + tedge} {vdd} {t0 + 11 * per + tedge + tpulse} {vdd}
+ {t0 + 11 * per + 2 * tedge + tpulse} 0)
vdn dn 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd} {t0 + tedge + tpulse} {vdd} {t0 + 2 * tedge + tpulse} 0
+ {t0 + 1 * per} 0 {t0 + 1 * per + tedge} {vdd} {t0 + 1 * per + tedge + tpulse} {vdd}
+ {t0 + 1 * per + 2 * tedge + tpulse} 0 {t0 + 2 * per} 0 {t0 + 2 * per + tedge} {vdd}
+ {t0 + 2 * per + tedge + tpulse} {vdd} {t0 + 2 * per + 2 * tedge + tpulse} 0 {t0 + 3 * per} 0
+ {t0 + 3 * per + tedge} {vdd} {t0 + 3 * per + tedge + tpulse} {vdd}
+ {t0 + 3 * per + 2 * tedge + tpulse} 0 {t0 + 4 * per} 0 {t0 + 4 * per + tedge} {vdd}
+ {t0 + 4 * per + tedge + tpulse} {vdd} {t0 + 4 * per + 2 * tedge + tpulse} 0 {t0 + 5 * per} 0
+ {t0 + 5 * per + tedge} {vdd} {t0 + 5 * per + tedge + tpulse} {vdd}
+ {t0 + 5 * per + 2 * tedge + tpulse} 0 {t0 + 6 * per - e1} 0 {t0 + 6 * per - e1 + tedge} {vdd}
+ {t0 + 6 * per + tedge + tpulse} {vdd} {t0 + 6 * per + 2 * tedge + tpulse} 0 {t0 + 7 * per} 0
+ {t0 + 7 * per + tedge} {vdd} {t0 + 7 * per + tedge + tpulse} {vdd}
+ {t0 + 7 * per + 2 * tedge + tpulse} 0 {t0 + 8 * per} 0 {t0 + 8 * per + tedge} {vdd}
+ {t0 + 8 * per + tedge + tpulse} {vdd} {t0 + 8 * per + 2 * tedge + tpulse} 0 {t0 + 9 * per} 0
+ {t0 + 9 * per + tedge} {vdd} {t0 + 9 * per + tedge + tpulse} {vdd}
+ {t0 + 9 * per + 2 * tedge + tpulse} 0 {t0 + 10 * per - e2} 0 {t0 + 10 * per - e2 + tedge} {vdd}
+ {t0 + 10 * per + tedge + tpulse} {vdd} {t0 + 10 * per + 2 * tedge + tpulse} 0 {t0 + 11 * per} 0
+ {t0 + 11 * per + tedge} {vdd} {t0 + 11 * per + tedge + tpulse} {vdd}
+ {t0 + 11 * per + 2 * tedge + tpulse} 0)
vmi omi 0 {vmid}
ir vref ib {iref}
vm omi out 0
xmi vdd 0 ib up dn out chargepump
* charge integrator (1 fF, 1 V per fC)
fq 0 q vm -1
cq q 0 1f
rq q 0 1e18
.ic v(q)=0
* reltol 1e-5: at the default 1e-3 a step's error moved by up to 22 points; KLU for speed; step at
* most 5 ns between the edges (doc/benches.md)
.options reltol=1e-5 klu
.tran {tedge} {12 * per + 1n} 0 5n
.meas tran v3 find v(q) at={3 * per}
.meas tran v4 find v(q) at={4 * per}
.meas tran v5 find v(q) at={5 * per}
.meas tran v6 find v(q) at={6 * per}
.meas tran v7 find v(q) at={7 * per}
.meas tran v8 find v(q) at={8 * per}
.meas tran v9 find v(q) at={9 * per}
.meas tran v10 find v(q) at={10 * per}
.meas tran v11 find v(q) at={11 * per}
.meas tran v12 find v(q) at={12 * per}
.meas tran c4 param='v4 - v3'
.meas tran c5 param='v5 - v4'
.meas tran c6 param='v6 - v5'
.meas tran c7 param='v7 - v6'
.meas tran c8 param='v8 - v7'
.meas tran c9 param='v9 - v8'
.meas tran c10 param='v10 - v9'
.meas tran c11 param='v11 - v10'
.meas tran c12 param='v12 - v11'
.meas tran gs_u1_pct param='100 * abs(c5 - (c4 + c6) / 2 - q1) / q1'
.meas tran gs_d1_pct param='100 * abs((c6 + c8) / 2 - c7 - q1) / q1'
.meas tran gs_u2_pct param='100 * abs(c9 - (c8 + c10) / 2 - q2) / q2'
.meas tran gs_d2_pct param='100 * abs((c10 + c12) / 2 - c11 - q2) / q2'
.meas tran qgain_small_err_max_pct param='max(max(gs_u1_pct, gs_u2_pct), max(gs_d1_pct, gs_d2_pct))'
.end
