* drain junction of the sized source arrays at 0 V, tt, 27 C (SKY130)
* MP: W = 62.76 um in 12 fingers, L = 3 um; MN: W = 21.2 um in 4 fingers, L = 6 um; AD and PD as
* drawn by the generator (drains shared by two fingers). Source geometry is zeroed so only the
* drain counts.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vdp dp 0 1.8
vsp sp 0 1.8
xp dp vdd sp vdd sky130_fd_pr__pfet_01v8 W=62.76 L=3 nf=12 ad=9.1002 pd=3.48 as=0 ps=0
vdn dn 0 0
xn dn 0 0 0 sky130_fd_pr__nfet_01v8 W=21.2 L=6 nf=4 ad=3.074 pd=1.16 as=0 ps=0
.control
op
let cd_mp_ff = @m.xp.msky130_fd_pr__pfet_01v8[capbd] * 1e15
let cd_mn_ff = @m.xn.msky130_fd_pr__nfet_01v8[capbd] * 1e15
print cd_mp_ff cd_mn_ff
.endc
.end
