* iout: pump current over the output window, one pump, UP on and then DN on
* OUT is held by a source that ramps from vlo to vhi in 1.1 ms after 10 us at vlo, a quasi-static
* sweep read on a 10 us grid (111 points, 10 mV apart on SKY130): a DC sweep of this pump needed gmin
* stepping at every point. The same pump runs twice, UP on and then DN on (alterparam and reset), so
* a Monte Carlo sample reads the up and down currents of one pump. OUT's capacitance, 9 fF by an AC
* run at 100 kHz, takes under 10 pA at this rate.
* Both runs are linearized onto the grid, so point k is the same V(OUT) in each; k = 56 is
* mid-window. vm carries the pump's OUT current: the up current leaves OUT through it (i(vm) < 0).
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
alterparam upon = 0
alterparam dnon = 1
reset
tran 10u 1.11m 0 10u
linearize i(vm)

* the window's points, 0 to 110; mid-window is 55
let iu = abs({$upplot}.iu[1,111])
let id = abs(i(vm)[1,111])
let vw = {$upplot}.vo[1,111]
let mm = 200 * (iu - id) / (iu + id)
let iup_mid_ua = iu[55] * 1e6
let idn_mid_ua = id[55] * 1e6
let mismatch_mid_pct = mm[55]
let mismatch_max_pct = vecmax(abs(mm))
let devu = vecmax(abs(iu - iu[55])) / iu[55]
let devd = vecmax(abs(id - id[55])) / id[55]
* the larger of the two as (a + b + abs(a - b)) / 2: a ternary in `let` picked the wrong one
let ipump_dev_max_pct = 50 * (devu + devd + abs(devu - devd))
let rout_up_mohm = (vw[60] - vw[50]) / abs(iu[60] - iu[50]) / 1e6
let rout_dn_mohm = (vw[60] - vw[50]) / abs(id[60] - id[50]) / 1e6
print iup_mid_ua idn_mid_ua mismatch_mid_pct mismatch_max_pct ipump_dev_max_pct rout_up_mohm rout_dn_mohm
.endc
.end
