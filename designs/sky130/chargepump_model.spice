* The behavioural pump (designs/sky130/chargepump.va, compiled into build/sky130/chargepump.osdi) behind
* the ports of the transistor pump; a corner's card, designs/sky130/model/chargepump_CORNER.lib, holds
* chargepump_card.
.subckt chargepump VDD VSS IBIAS UP DN OUT
N1 VDD VSS IBIAS UP DN OUT chargepump_card
.ends
