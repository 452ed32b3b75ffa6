* leak: current into OUT with UP and DN low, over the output window
* OUT is held by a source ramped from vlo to vhi at 1 V/ms after 1 us at vlo (the quasi-static
* sweep of the iout bench, 10 mV a time step); vm carries the pump's OUT current. OUT's capacitance,
* 9 fF by an AC run at 100 kHz, takes 9 pA at this rate, which is read as leakage: the figure can
* only read high, by about 1 % of the 1 nA limit.
.param vmid = {(vlo + vhi) / 2}
.param rate = 1e3
.param tr = {(vhi - vlo) / rate}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ir vref ib {iref}
vup up 0 0
vdn dn 0 0
vout o 0 pwl(0 {vlo} 1u {vlo} {1u + tr} {vhi})
vm o out 0
xdut vdd 0 ib up dn out chargepump
.tran 1u {1u + tr} 0 {0.01 / rate}
.meas tran il_hi_a max i(vm) from=1u to={1u + tr}
.meas tran il_lo_a min i(vm) from=1u to={1u + tr}
.meas tran il_mid_a find i(vm) at={1u + tr / 2}
.meas tran ileak_max_na param='max(il_hi_a, -il_lo_a) * 1e9'
.meas tran ileak_mid_na param='abs(il_mid_a) * 1e9'
.end
