* turn_on_probe: VBP, PS, A, GPC and the OUT current through one up pulse, UP alone at mid-window
* The turn-on study's probe (doc/turn-on-study.md), not a sign-off bench: one pump, 60 ns pulses,
* readings in the fourth cycle from rest, 19 ns (before), 25, 40 and 75 ns after its start.
.param per = {1 / fref}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vzero zero 0 0
vupk upk 0 pulse(0 {vdd} 20n {tedge} {tedge} 60n {per})
vmi omi 0 {(vlo + vhi) / 2}
ir1 vref ib1 {iref}
vm1 omi o1 0
x1 vdd 0 ib1 upk zero o1 chargepump
.tran {tedge} {4 * per} 0 {tedge}
.meas tran vbp_before_v find v(x1.vbp) at={3 * per + 19n}
.meas tran vbp_max_v max v(x1.vbp) from={3 * per + 19n} to={3 * per + 80n}
.meas tran ps_before_v find v(x1.ps) at={3 * per + 19n}
.meas tran a_before_v find v(x1.a) at={3 * per + 19n}
.meas tran a_5n_v find v(x1.a) at={3 * per + 25n}
.meas tran a_20n_v find v(x1.a) at={3 * per + 40n}
.meas tran a_55n_v find v(x1.a) at={3 * per + 75n}
.meas tran vbp_5n_v find v(x1.vbp) at={3 * per + 25n}
.meas tran vbp_20n_v find v(x1.vbp) at={3 * per + 40n}
.meas tran vbp_55n_v find v(x1.vbp) at={3 * per + 75n}
.meas tran iout_5n_a find i(vm1) at={3 * per + 25n}
.meas tran iout_20n_a find i(vm1) at={3 * per + 40n}
.meas tran iout_55n_a find i(vm1) at={3 * per + 75n}
.meas tran gpc_5n_v find v(x1.gpc) at={3 * per + 25n}
.end
