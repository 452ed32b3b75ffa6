* charge_step: the charge benches' time step against a finer one (design review B3), outside sign-off
* Two pumps at mid-window: UP alone for 60 ns a cycle, and locked for tpulse; charge into OUT in the
* fifth cycle from rest, with the `.tran` maximum step tmax (study.sh runs it at 10 ps and 100 ps).
.param per = {1 / fref}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vzero zero 0 0
vupl upl 0 pulse(0 {vdd} 20n {tedge} {tedge} 60n {per})
vupk upk 0 pulse(0 {vdd} 20n {tedge} {tedge} {tpulse} {per})
vdnk dnk 0 pulse(0 {vdd} 20n {tedge} {tedge} {tpulse} {per})
vmi omi 0 {(vlo + vhi) / 2}
ir1 vref ib1 {iref}
vm1 omi o1 0
x1 vdd 0 ib1 upl zero o1 chargepump
ir2 vref ib2 {iref}
vm2 omi o2 0
x2 vdd 0 ib2 upk dnk o2 chargepump
.options reltol=1e-5
.tran {tedge} {5 * per} 0 {tmax}
.meas tran qa integ i(vm1) from={4 * per} to={5 * per}
.meas tran qb integ i(vm2) from={4 * per} to={5 * per}
.meas tran qup_long_fc param='-qa * 1e15'
.meas tran qlock_fc param='-qb * 1e15'
.end
