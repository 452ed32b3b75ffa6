* powerup: the pump's currents after VDD ramps up from 0, fast and slow
* One pump, run twice (alterparam, reset): VDD rises in 1 us, then in 1 ms. The reference is a
* current source that cannot pull IBIAS above VDD: it gives iref x (1 - exp(-V / 50 mV)) with
* V = VDD - V(IBIAS), so it falls to nothing as IBIAS reaches VDD, as a PMOS mirror would. V is
* floored at 0 by (V + sqrt(V^2 + 1 mV^2)) / 2: a hard max() left SG13G2 runs with too small a step.
* UP and DN stay low through the ramp. After it, OUT is held at mid-window, UP is on from 1.05 to
* 1.08 ms and DN from 1.08 to 1.11 ms; each current is read 20 us after its side turns on. A pump
* whose bias rests dead reads near 0 uA. Gear integration: with trap at a 10 us step a current
* read 20 us after an edge rang by up to 20 %; gear gives the DC operating point's figures.
* rshunt (1 Tohm from every node, 1 pA at 1 V): early in the ramp IBIAS floats, with every device
* on it off and the reference at no compliance, and an SG13G2 sample stopped with too small a step.
* cref, 1 pF on the reference line, and a step of at most 5 us: with neither, four SG13G2 ss_cold
* samples stopped with too small a step at IBIAS 0.33 ms into the slow ramp; with one alone, one
* ss_cold or ff_cold sample still did (doc/benches.md).
.param vmid = {(vlo + vhi) / 2}
.param tramp = 1u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
bref vdd ib i = {iref} * (1 - exp(-(v(vdd, ib) + sqrt(v(vdd, ib) * v(vdd, ib) + 1e-6)) / 0.1))
vup up 0 pwl(0 0 1.05m 0 {1.05m + tedge} {vdd} 1.08m {vdd} {1.08m + tedge} 0)
vdn dn 0 pwl(0 0 1.08m 0 {1.08m + tedge} {vdd})
vmi omi 0 {vmid}
vm omi out 0
xdut vdd 0 ib up dn out chargepump
cref ib 0 1p
.options method=gear rshunt=1e12
.control
tran 1u 1.11m 0 5u
meas tran iuf find i(vm) at=1.07m
meas tran idf find i(vm) at=1.10m
set fast = $curplot
alterparam tramp = 1m
reset
tran 1u 1.11m 0 5u
meas tran ius find i(vm) at=1.07m
meas tran ids find i(vm) at=1.10m
let iup_fast_ua = abs({$fast}.iuf) * 1e6
let idn_fast_ua = abs({$fast}.idf) * 1e6
let iup_slow_ua = abs(ius) * 1e6
let idn_slow_ua = abs(ids) * 1e6
* the least of four as pairwise (a + b - abs(a - b)) / 2
let fmin = (iup_fast_ua + idn_fast_ua - abs(iup_fast_ua - idn_fast_ua)) / 2
let smin = (iup_slow_ua + idn_slow_ua - abs(iup_slow_ua - idn_slow_ua)) / 2
let istart_min_ua = (fmin + smin - abs(fmin - smin)) / 2
print iup_fast_ua idn_fast_ua iup_slow_ua idn_slow_ua istart_min_ua
.endc
.end
