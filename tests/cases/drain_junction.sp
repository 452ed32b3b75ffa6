* drain junction of the first-estimate source pairs at 0 V, tt, 27 C (SKY130)
* MP: W = 64 um in 8 fingers, L = 2 um, AD and PD as drawn by the generator (four drains shared by
* two fingers); MN: W = 32 um in 8 fingers. Source geometry is zeroed so only the drain counts.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vdd vdd 0 1.8
vdp dp 0 1.8
vsp sp 0 1.8
xp dp vdd sp vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8 ad=9.28 pd=2.32 as=0 ps=0
vdn dn 0 0
xn dn 0 0 0 sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 pd=2.32 as=0 ps=0
.control
op
let cd_mp_ff = @m.xp.msky130_fd_pr__pfet_01v8[capbd] * 1e15
let cd_mn_ff = @m.xn.msky130_fd_pr__nfet_01v8[capbd] * 1e15
print cd_mp_ff cd_mn_ff
.endc
.end
