* An ideal charge pump that needs ton to turn on, for the benches' own tests, not a design: behavioural sources whose currents
* the tests set, so each bench figure has a value known by hand. UP sources iup into OUT in
* proportion to the lesser of UP and UP delayed by ton through an ideal line, over the supply (a
* pump that needs ton to turn on and none to turn off; the current follows the inputs' linear
* edges, so the charge of a pulse is iup x (its width at half height - ton)); DN sinks idn alike.
* The delayed edges' corners fall between the bench's time steps, which moves a pulse's charge by up
* to about 0.06 fC (against ideal_pump.spice, whose edges are the bench's own breakpoints). kup and kdn tilt the currents
* with V(OUT), a fraction a volt about vmid0; drift adds a decaying part to the up current,
* drift x exp(-time / tau), for the settling test; ileak0 flows out of OUT always. IBIAS is loaded
* by a resistor and VDD draws idd0.
.subckt chargepump VDD VSS IBIAS UP DN OUT
tup UP VSS upd VSS z0=50 td={ton}
rup upd VSS 50
tdn DN VSS dnd VSS z0=50 td={ton}
rdn dnd VSS 50
bup VSS OUT i = {iup} * (1 + {kup} * (v(OUT, VSS) - {vmid0})) * (1 + {drift} * exp(-time / {tau}))
+ * max(0, min(1, min(v(UP, VSS), v(upd, VSS)) / {vdd}))
bdn OUT VSS i = {idn} * (1 + {kdn} * (v(OUT, VSS) - {vmid0}))
+ * max(0, min(1, min(v(DN, VSS), v(dnd, VSS)) / {vdd}))
bleak OUT VSS i = {ileak0}
rb IBIAS VSS 65k
bdd VDD VSS i = {idd0}
.ends chargepump
