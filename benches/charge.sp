* charge: net charge into OUT a locked cycle, the charge step for a phase error, and VDD current
* Three pumps with OUT held by a source at vlo, mid-window and vhi run one sequence of twelve cycles
* at fref, each side on for tpulse a cycle (the PFD's overlap, designs/KIT/pump.param), edges tedge:
*   cycles 1-8  locked from rest: net charge from cycle 8, settling from cycles 6 to 8
*   cycle 9     UP leading by tphase        cycle 11  DN leading by tphase
*   cycles 10, 12 locked: each step is held against the mean of the locked cycles either side of it
* so one pump reads both steps at its level (doc/benches.md: eleven pumps, one per case, gave the
* same figures at tt within 0.2 points). UP and DN are written out cycle by cycle: with KLU an input
* made of a pulse source and a second source in series took eight times the Newton iterations on
* SG13G2.
* The pump at mid-window has its own VDD source for idd_avg_ua.
* Charge into OUT: each pump's vm* current, reversed, charges 1 fF (q*, 1 V per fC), so the
* simulator integrates it with its own method; with the step at most 5 ns between the edges this
* gives the figures that a .meas integ of the saved points gave at 100 ps (doc/benches.md). Cycle
* n's charge is q(n per) - q((n-1) per).
* Settling (second review, case 3): from the locked cycles 6 to 8, d1 = q7 - q6, d2 = q8 - q7 and
* r = d2 / d1, the drift still to come is d2 r / (1 - r) for abs(r) < 1; both changes under
* 0.005 fC count as settled (drift abs(d2)); otherwise 999 fC, a run that has not settled in its
* fixed count of cycles. The cold corners' reservoirs settle with two time constants: from cycles
* 2 to 4 the ratio read 0.85 where it falls to about 0.65 later, and the estimate was four times
* the drift a 32-cycle run showed (doc/benches.md); by cycle 8 the two agree within 0.01 fC.
.param vmid = {(vlo + vhi) / 2}
.param per = {1 / fref}
.param t0 = 20n
.param qe1 = {iref * tphase * 1e15}
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
vref vref 0 {vdd}
vup up 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd} {t0 + tedge + tpulse} {vdd} {t0 + 2 * tedge + tpulse} 0
+ {t0 + 1 * per} 0 {t0 + 1 * per + tedge} {vdd} {t0 + 1 * per + tedge + tpulse} {vdd} {t0 + 1 * per + 2 * tedge + tpulse} 0
+ {t0 + 2 * per} 0 {t0 + 2 * per + tedge} {vdd} {t0 + 2 * per + tedge + tpulse} {vdd} {t0 + 2 * per + 2 * tedge + tpulse} 0
+ {t0 + 3 * per} 0 {t0 + 3 * per + tedge} {vdd} {t0 + 3 * per + tedge + tpulse} {vdd} {t0 + 3 * per + 2 * tedge + tpulse} 0
+ {t0 + 4 * per} 0 {t0 + 4 * per + tedge} {vdd} {t0 + 4 * per + tedge + tpulse} {vdd} {t0 + 4 * per + 2 * tedge + tpulse} 0
+ {t0 + 5 * per} 0 {t0 + 5 * per + tedge} {vdd} {t0 + 5 * per + tedge + tpulse} {vdd} {t0 + 5 * per + 2 * tedge + tpulse} 0
+ {t0 + 6 * per} 0 {t0 + 6 * per + tedge} {vdd} {t0 + 6 * per + tedge + tpulse} {vdd} {t0 + 6 * per + 2 * tedge + tpulse} 0
+ {t0 + 7 * per} 0 {t0 + 7 * per + tedge} {vdd} {t0 + 7 * per + tedge + tpulse} {vdd} {t0 + 7 * per + 2 * tedge + tpulse} 0
+ {t0 + 8 * per - tphase} 0 {t0 + 8 * per - tphase + tedge} {vdd} {t0 + 8 * per + tedge + tpulse} {vdd} {t0 + 8 * per + 2 * tedge + tpulse} 0
+ {t0 + 9 * per} 0 {t0 + 9 * per + tedge} {vdd} {t0 + 9 * per + tedge + tpulse} {vdd} {t0 + 9 * per + 2 * tedge + tpulse} 0
+ {t0 + 10 * per} 0 {t0 + 10 * per + tedge} {vdd} {t0 + 10 * per + tedge + tpulse} {vdd} {t0 + 10 * per + 2 * tedge + tpulse} 0
+ {t0 + 11 * per} 0 {t0 + 11 * per + tedge} {vdd} {t0 + 11 * per + tedge + tpulse} {vdd} {t0 + 11 * per + 2 * tedge + tpulse} 0)
vdn dn 0 pwl(0 0 {t0} 0 {t0 + tedge} {vdd} {t0 + tedge + tpulse} {vdd} {t0 + 2 * tedge + tpulse} 0
+ {t0 + 1 * per} 0 {t0 + 1 * per + tedge} {vdd} {t0 + 1 * per + tedge + tpulse} {vdd} {t0 + 1 * per + 2 * tedge + tpulse} 0
+ {t0 + 2 * per} 0 {t0 + 2 * per + tedge} {vdd} {t0 + 2 * per + tedge + tpulse} {vdd} {t0 + 2 * per + 2 * tedge + tpulse} 0
+ {t0 + 3 * per} 0 {t0 + 3 * per + tedge} {vdd} {t0 + 3 * per + tedge + tpulse} {vdd} {t0 + 3 * per + 2 * tedge + tpulse} 0
+ {t0 + 4 * per} 0 {t0 + 4 * per + tedge} {vdd} {t0 + 4 * per + tedge + tpulse} {vdd} {t0 + 4 * per + 2 * tedge + tpulse} 0
+ {t0 + 5 * per} 0 {t0 + 5 * per + tedge} {vdd} {t0 + 5 * per + tedge + tpulse} {vdd} {t0 + 5 * per + 2 * tedge + tpulse} 0
+ {t0 + 6 * per} 0 {t0 + 6 * per + tedge} {vdd} {t0 + 6 * per + tedge + tpulse} {vdd} {t0 + 6 * per + 2 * tedge + tpulse} 0
+ {t0 + 7 * per} 0 {t0 + 7 * per + tedge} {vdd} {t0 + 7 * per + tedge + tpulse} {vdd} {t0 + 7 * per + 2 * tedge + tpulse} 0
+ {t0 + 8 * per} 0 {t0 + 8 * per + tedge} {vdd} {t0 + 8 * per + tedge + tpulse} {vdd} {t0 + 8 * per + 2 * tedge + tpulse} 0
+ {t0 + 9 * per} 0 {t0 + 9 * per + tedge} {vdd} {t0 + 9 * per + tedge + tpulse} {vdd} {t0 + 9 * per + 2 * tedge + tpulse} 0
+ {t0 + 10 * per - tphase} 0 {t0 + 10 * per - tphase + tedge} {vdd} {t0 + 10 * per + tedge + tpulse} {vdd} {t0 + 10 * per + 2 * tedge + tpulse} 0
+ {t0 + 11 * per} 0 {t0 + 11 * per + tedge} {vdd} {t0 + 11 * per + tedge + tpulse} {vdd} {t0 + 11 * per + 2 * tedge + tpulse} 0)
vlo olo 0 {vlo}
vmi omi 0 {vmid}
vhi ohi 0 {vhi}
* lo
irlo vref iblo {iref}
vmlo olo outlo 0
xlo vdd 0 iblo up dn outlo chargepump
* mid
irmi vref ibmi {iref}
vmmi omi outmi 0
xmi vddm 0 ibmi up dn outmi chargepump
* hi
irhi vref ibhi {iref}
vmhi ohi outhi 0
xhi vdd 0 ibhi up dn outhi chargepump
* charge integrators (1 fF, 1 V per fC); the VDD charge of the pump at mid-window (1 pF, 1 V per pC)
fqlo 0 qlo vmlo -1
cqlo qlo 0 1f
rqlo qlo 0 1e18
fqmi 0 qmi vmmi -1
cqmi qmi 0 1f
rqmi qmi 0 1e18
fqhi 0 qhi vmhi -1
cqhi qhi 0 1f
rqhi qhi 0 1e18
fqdd 0 qdd vddm -1
cqdd qdd 0 1p
rqdd qdd 0 1e15
.ic v(qlo)=0 v(qmi)=0 v(qhi)=0 v(qdd)=0
* reltol 1e-5: at the default 1e-3 net charge moved by 0.5 fC and the drift figures read the
* solver; KLU for speed; step at most 5 ns between the edges (doc/benches.md)
.options reltol=1e-5 klu
.tran {tedge} {12 * per + 1n} 0 5n
.meas tran lo1 find v(qlo) at={per}
.meas tran lo2 find v(qlo) at={2 * per}
.meas tran lo3 find v(qlo) at={3 * per}
.meas tran lo4 find v(qlo) at={4 * per}
.meas tran lo5 find v(qlo) at={5 * per}
.meas tran lo6 find v(qlo) at={6 * per}
.meas tran lo7 find v(qlo) at={7 * per}
.meas tran lo8 find v(qlo) at={8 * per}
.meas tran lo9 find v(qlo) at={9 * per}
.meas tran lo10 find v(qlo) at={10 * per}
.meas tran lo11 find v(qlo) at={11 * per}
.meas tran lo12 find v(qlo) at={12 * per}
.meas tran mi1 find v(qmi) at={per}
.meas tran mi2 find v(qmi) at={2 * per}
.meas tran mi3 find v(qmi) at={3 * per}
.meas tran mi4 find v(qmi) at={4 * per}
.meas tran mi5 find v(qmi) at={5 * per}
.meas tran mi6 find v(qmi) at={6 * per}
.meas tran mi7 find v(qmi) at={7 * per}
.meas tran mi8 find v(qmi) at={8 * per}
.meas tran mi9 find v(qmi) at={9 * per}
.meas tran mi10 find v(qmi) at={10 * per}
.meas tran mi11 find v(qmi) at={11 * per}
.meas tran mi12 find v(qmi) at={12 * per}
.meas tran hi1 find v(qhi) at={per}
.meas tran hi2 find v(qhi) at={2 * per}
.meas tran hi3 find v(qhi) at={3 * per}
.meas tran hi4 find v(qhi) at={4 * per}
.meas tran hi5 find v(qhi) at={5 * per}
.meas tran hi6 find v(qhi) at={6 * per}
.meas tran hi7 find v(qhi) at={7 * per}
.meas tran hi8 find v(qhi) at={8 * per}
.meas tran hi9 find v(qhi) at={9 * per}
.meas tran hi10 find v(qhi) at={10 * per}
.meas tran hi11 find v(qhi) at={11 * per}
.meas tran hi12 find v(qhi) at={12 * per}
.meas tran clo2 param='lo2 - lo1'
.meas tran clo3 param='lo3 - lo2'
.meas tran clo4 param='lo4 - lo3'
.meas tran clo5 param='lo5 - lo4'
.meas tran clo6 param='lo6 - lo5'
.meas tran clo7 param='lo7 - lo6'
.meas tran clo8 param='lo8 - lo7'
.meas tran clo9 param='lo9 - lo8'
.meas tran clo10 param='lo10 - lo9'
.meas tran clo11 param='lo11 - lo10'
.meas tran clo12 param='lo12 - lo11'
.meas tran cmi2 param='mi2 - mi1'
.meas tran cmi3 param='mi3 - mi2'
.meas tran cmi4 param='mi4 - mi3'
.meas tran cmi5 param='mi5 - mi4'
.meas tran cmi6 param='mi6 - mi5'
.meas tran cmi7 param='mi7 - mi6'
.meas tran cmi8 param='mi8 - mi7'
.meas tran cmi9 param='mi9 - mi8'
.meas tran cmi10 param='mi10 - mi9'
.meas tran cmi11 param='mi11 - mi10'
.meas tran cmi12 param='mi12 - mi11'
.meas tran chi2 param='hi2 - hi1'
.meas tran chi3 param='hi3 - hi2'
.meas tran chi4 param='hi4 - hi3'
.meas tran chi5 param='hi5 - hi4'
.meas tran chi6 param='hi6 - hi5'
.meas tran chi7 param='hi7 - hi6'
.meas tran chi8 param='hi8 - hi7'
.meas tran chi9 param='hi9 - hi8'
.meas tran chi10 param='hi10 - hi9'
.meas tran chi11 param='hi11 - hi10'
.meas tran chi12 param='hi12 - hi11'
.meas tran qnet_lo_fc param='clo8'
.meas tran qnet_mid_fc param='cmi8'
.meas tran qnet_hi_fc param='chi8'
.meas tran qnet_max_fc param='max(abs(qnet_lo_fc), max(abs(qnet_mid_fc), abs(qnet_hi_fc)))'
.meas tran gup_lo_pct param='100 * abs(clo9 - (clo8 + clo10) / 2 - qe1) / qe1'
.meas tran gup_mid_pct param='100 * abs(cmi9 - (cmi8 + cmi10) / 2 - qe1) / qe1'
.meas tran gup_hi_pct param='100 * abs(chi9 - (chi8 + chi10) / 2 - qe1) / qe1'
.meas tran gdn_lo_pct param='100 * abs((clo10 + clo12) / 2 - clo11 - qe1) / qe1'
.meas tran gdn_mid_pct param='100 * abs((cmi10 + cmi12) / 2 - cmi11 - qe1) / qe1'
.meas tran gdn_hi_pct param='100 * abs((chi10 + chi12) / 2 - chi11 - qe1) / qe1'
.meas tran qgain_err_max_pct param='max(max(max(gup_lo_pct, gup_mid_pct), max(gup_hi_pct, gdn_lo_pct)), max(gdn_mid_pct, gdn_hi_pct))'
.meas tran dd7 find v(qdd) at={7 * per}
.meas tran dd8 find v(qdd) at={8 * per}
.meas tran idd_avg_ua param='(dd8 - dd7) * 1e-6 / per'
.meas tran dlo1 param='clo7 - clo6'
.meas tran dlo2 param='clo8 - clo7'
.meas tran dmi1 param='cmi7 - cmi6'
.meas tran dmi2 param='cmi8 - cmi7'
.meas tran dhi1 param='chi7 - chi6'
.meas tran dhi2 param='chi8 - chi7'
.meas tran qdrift_lo_fc param='(abs(dlo1) < 0.005 && abs(dlo2) < 0.005) ? abs(dlo2) : (abs(dlo2) < abs(dlo1) ? abs(dlo2 * (dlo2 / dlo1) / (1 - dlo2 / dlo1)) : 999)'
.meas tran qdrift_mid_fc param='(abs(dmi1) < 0.005 && abs(dmi2) < 0.005) ? abs(dmi2) : (abs(dmi2) < abs(dmi1) ? abs(dmi2 * (dmi2 / dmi1) / (1 - dmi2 / dmi1)) : 999)'
.meas tran qdrift_hi_fc param='(abs(dhi1) < 0.005 && abs(dhi2) < 0.005) ? abs(dhi2) : (abs(dhi2) < abs(dhi1) ? abs(dhi2 * (dhi2 / dhi1) / (1 - dhi2 / dhi1)) : 999)'
.meas tran qdrift_max_fc param='max(qdrift_lo_fc, max(qdrift_mid_fc, qdrift_hi_fc))'
.end
