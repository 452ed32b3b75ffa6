* iout: pump current over the output window, UP on and DN off (xup), DN on and UP off (xdn)
* One source holds OUT of both and ramps it from vlo to vhi at 1 V/ms after 1 us at vlo, a
* quasi-static sweep with a time step of 10 us (10 mV): a DC sweep of this pump needed gmin stepping
* at every 10 mV point (about 0.4 s a point). OUT's capacitance, 9 fF by an AC run at 100 kHz, takes
* 9 pA at this rate, under 0.0001 % of the pump current. vmu and vmd carry each side's current,
* vout their difference.
* Only raw vectors are measured (a par() expression adds a behavioural source to the circuit); the
* figures are param expressions of those. mismatch_max_pct divides the largest difference by the
* smallest mean over the window, so it never reads below abs(|Iup| - |Idn|) / mean at any point.
.param vmid = {(vlo + vhi) / 2}
.param rate = 1e3
.param tr = {(vhi - vlo) / rate}
.param tmid = {1u + tr / 2}
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iru vref ibu {iref}
ird vref ibd {iref}
vupu upu 0 {vdd}
vdnu dnu 0 0
vupd upd 0 0
vdnd dnd 0 {vdd}
vout o 0 pwl(0 {vlo} 1u {vlo} {1u + tr} {vhi})
vmu o ou 0
vmd o od 0
xup vdd 0 ibu upu dnu ou chargepump
xdn vdd 0 ibd upd dnd od chargepump
.tran 1u {1u + tr} 0 {0.01 / rate}
* up current leaves OUT of xup (i(vmu) < 0); down current enters OUT of xdn (i(vmd) > 0)
.meas tran iu_mid_a find i(vmu) at={tmid}
.meas tran id_mid_a find i(vmd) at={tmid}
.meas tran iu_lo_a max i(vmu) from=1u to={1u + tr}
.meas tran iu_hi_a min i(vmu) from=1u to={1u + tr}
.meas tran id_lo_a min i(vmd) from=1u to={1u + tr}
.meas tran id_hi_a max i(vmd) from=1u to={1u + tr}
.meas tran diff_hi_a max i(vout) from=1u to={1u + tr}
.meas tran diff_lo_a min i(vout) from=1u to={1u + tr}
.meas tran iu_a_a find i(vmu) at={tmid - 0.05 / rate}
.meas tran iu_b_a find i(vmu) at={tmid + 0.05 / rate}
.meas tran id_a_a find i(vmd) at={tmid - 0.05 / rate}
.meas tran id_b_a find i(vmd) at={tmid + 0.05 / rate}
.meas tran iup_mid_ua param='-iu_mid_a * 1e6'
.meas tran idn_mid_ua param='id_mid_a * 1e6'
.meas tran mismatch_mid_pct param='200 * (-iu_mid_a - id_mid_a) / (-iu_mid_a + id_mid_a)'
.meas tran mismatch_max_pct param='200 * max(diff_hi_a, -diff_lo_a) / (-iu_lo_a + id_lo_a)'
.meas tran ipump_dev_max_pct param='100 * max(max(-iu_hi_a + iu_mid_a, -iu_mid_a + iu_lo_a) / (-iu_mid_a), max(id_hi_a - id_mid_a, id_mid_a - id_lo_a) / id_mid_a)'
.meas tran rout_up_mohm param='0.1 / abs(iu_b_a - iu_a_a) / 1e6'
.meas tran rout_dn_mohm param='0.1 / abs(id_b_a - id_a_a) / 1e6'
.end
