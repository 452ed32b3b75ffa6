* iout: pump current over the output window, one pump, UP on and then DN on
* OUT is held by a source that ramps from vlo to vhi in 1.1 ms after 10 us at vlo, read on a 10 us
* grid (111 points, 10 mV apart on SKY130) for the window's figures. The mid-window currents and the
* output resistance are read at three DC points instead, the grid's points 50, 55 and 60: on a 1 uA
* pump OUT's capacitance (up to 175 fF) changes across the window, and its current at the ramp's
* rate changed between points 50 and 60 more than the pump's own did (doc/benches.md).
* The same pump runs twice, UP on and then DN on (alterparam and reset), so a Monte Carlo sample
* reads the up and down currents of one pump. Both ramps are linearized onto the grid, so point k is
* the same V(OUT) in each. vm carries the pump's OUT current: the up current leaves OUT through it
* (i(vm) < 0).
.param upon = 1
.param dnon = 0
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ir vref ib {iref}
vup up 0 {vdd * upon}
vdn dn 0 {vdd * dnon}
vout o 0 pwl(0 {vlo} 10u {vlo} 1.11m {vhi})
vm o out 0
xdut vdd 0 ib up dn out chargepump
.control
tran 10u 1.11m 0 10u
linearize i(vm) v(o)
let iu = -i(vm)
let vo = v(o)
set upplot = $curplot

* the DC points (vo[k + 1] is the window's point k); the stop lies half a step past point 60 so
* that rounding cannot drop it
let vstep = (vo[61] - vo[51]) / 2
let vstart = vo[51]
let vstop = vo[61] + vstep / 2
set sweep = ( $&vstart $&vstop $&vstep )
dc vout $sweep
let iud = -i(vm)
let vd = v(o)
set updc = $curplot

alterparam upon = 0
alterparam dnon = 1
reset
tran 10u 1.11m 0 10u
linearize i(vm)
let id = i(vm)
set dnplot = $curplot
dc vout $sweep
let idd = abs(i(vm))
let iud = abs({$updc}.iud)
let vd = {$updc}.vd

* the window's points, 0 to 110; mid-window is 55
let iu = abs({$upplot}.iu[1,111])
let id = abs({$dnplot}.id[1,111])
let mm = 200 * (iu - id) / (iu + id)
let devu = vecmax(abs(iu - iu[55])) / iu[55]
let devd = vecmax(abs(id - id[55])) / id[55]
* the larger of the two as (a + b + abs(a - b)) / 2: a ternary in `let` picked the wrong one
let ipump_dev_max_pct = 50 * (devu + devd + abs(devu - devd))

* the DC points 50, 55 and 60
let iup_mid_ua = iud[1] * 1e6
let idn_mid_ua = idd[1] * 1e6
let mismatch_mid_pct = 200 * (iud[1] - idd[1]) / (iud[1] + idd[1])
let mmw = vecmax(abs(mm))
let mmd = abs(mismatch_mid_pct)
let mismatch_max_pct = (mmw + mmd + abs(mmw - mmd)) / 2
let rout_up_mohm = (vd[2] - vd[0]) / abs(iud[2] - iud[0]) / 1e6
let rout_dn_mohm = (vd[2] - vd[0]) / abs(idd[2] - idd[0]) / 1e6
print iup_mid_ua idn_mid_ua mismatch_mid_pct mismatch_max_pct ipump_dev_max_pct rout_up_mohm rout_dn_mohm
.endc
.end
