* An ideal charge pump for the benches' own tests, not a design: behavioural sources whose currents
* the tests set, so each bench figure has a value known by hand. UP sources iup into OUT in
* proportion to UP over the supply (the current follows the input's linear edges, so the charge of
* a pulse is iup x its width at half height); DN sinks idn alike. kup and kdn tilt the currents
* with V(OUT), a fraction a volt about vmid0; drift adds a decaying part to the up current,
* drift x exp(-time / tau), for the settling test; ileak0 flows out of OUT always. IBIAS is loaded
* by a resistor and VDD draws idd0.
.subckt chargepump VDD VSS IBIAS UP DN OUT
bup VSS OUT i = {iup} * (1 + {kup} * (v(OUT, VSS) - {vmid0})) * (1 + {drift} * exp(-time / {tau}))
+ * max(0, min(1, v(UP, VSS) / {vdd}))
bdn OUT VSS i = {idn} * (1 + {kdn} * (v(OUT, VSS) - {vmid0}))
+ * max(0, min(1, v(DN, VSS) / {vdd}))
bleak OUT VSS i = {ileak0}
rb IBIAS VSS 65k
bdd VDD VSS i = {idd0}
.ends chargepump
