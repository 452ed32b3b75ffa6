* chargepump: written by hoglet size specs/cp_10u.toml --kit sky130; do not edit
* Sized by the tool from the specification, the kit's gm/ID tables and its Pelgrom fit; sizes a
* role, every device of the role alike. The turn-on follows doc/turn-on-plan.md; sizing.json gives
* each turn-on term's hand figure.
.subckt chargepump VDD VSS IBIAS UP DN OUT
XMIUN UPB UP VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMIUP UPB UP VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMIDN DNB DN VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMIDP DNB DN VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMIU1N UPX1 UPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMIU1P UPX1 UPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
XMIU2N UPX UPX1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMIU2P UPX UPX1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
XMID1N DNX1 DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMID1P DNX1 DN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
XMID2N DND DNX1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
XMID2P DND DNX1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=1 nf=1
XMIUS1N UPS1 UPB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMIUS1P UPS1 UPB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMIUS2N SPG UPS1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMIUS2P SPG UPS1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMIUKN UPK UPS1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMIUKP UPK UPS1 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMIDS1N DNS1 DNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMIDS1P DNS1 DNB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMIDS2N DNS2 DNS1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMIDS2P DNS2 DNS1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XMIDS3N SNG DNS2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMIDS3P SNG DNS2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMIDKN DNK DNS2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMIDKP DNK DNS2 VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMNAUP1 PCUB UP VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMNAUP2 PCUB UPX VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMNAUN1 PCUB UP NAUX VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMNAUN2 NAUX UPX VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMNODP1 NODX DNB VDD VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMNODP2 PCD DND NODX VDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1
XMNODN1 PCD DNB VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XMNODN2 PCD DND VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1
XSP PS SPG VDD VDD sky130_fd_pr__pfet_01v8 W=19.14 L=0.15 nf=3
XMP A VBP PS VDD sky130_fd_pr__pfet_01v8 W=62.76 L=3 nf=12
XMPC OUT GPC A VDD sky130_fd_pr__pfet_01v8 W=20.52 L=0.5 nf=12
XMNC OUT GNC B VSS sky130_fd_pr__nfet_01v8 W=8.24 L=0.5 nf=4
XMN B IBIAS NS VSS sky130_fd_pr__nfet_01v8 W=21.2 L=6 nf=4
XSN NS SNG VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=0.15 nf=1
XMGPU GPC UP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMGPP GPC UPB VBPC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XMGPN GPC UP VBPC VSS sky130_fd_pr__nfet_01v8 W=0.55 L=0.15 nf=1
XMGND GNC DNB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XMGNN GNC DN VBNC VSS sky130_fd_pr__nfet_01v8 W=3.22 L=0.15 nf=1
XMGNP GNC DNB VBNC VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XSW1N A UPB VBUF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XSW1P A UP VBUF VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XSW2N B DNB VBUF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XSW2P B DN VBUF VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
XSPCU A PCUB ARS VDD sky130_fd_pr__pfet_01v8 W=5.68 L=0.15 nf=1
XSPCD B PCD BRS VSS sky130_fd_pr__nfet_01v8 W=1.3 L=0.15 nf=1
XSPR PSR VSS VDD VDD sky130_fd_pr__pfet_01v8 W=19.14 L=0.15 nf=3
XMPR AR VBP PSR VDD sky130_fd_pr__pfet_01v8 W=62.76 L=3 nf=12
XMPCR VBP VBPC AR VDD sky130_fd_pr__pfet_01v8 W=20.52 L=0.5 nf=12
XMNCR VBP VBNC BR VSS sky130_fd_pr__nfet_01v8 W=8.24 L=0.5 nf=4
XMNR BR IBIAS NSR VSS sky130_fd_pr__nfet_01v8 W=21.2 L=6 nf=4
XSNR NSR VDD VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=0.15 nf=1
XMNCI IBIAS VBNC BI VSS sky130_fd_pr__nfet_01v8 W=8.24 L=0.5 nf=4
XMNI BI IBIAS NSI VSS sky130_fd_pr__nfet_01v8 W=21.2 L=6 nf=4
XSNI NSI VDD VSS VSS sky130_fd_pr__nfet_01v8 W=3.34 L=0.15 nf=1
XMBPS VBNC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=5.49 L=8 nf=1
XMBNC VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=1.18 L=16 nf=1
XMBNS VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2.65 L=6 nf=1
XMBPC VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 W=5.49 L=8 nf=1
XMPKS ARS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5.23 L=3 nf=1
XMPCD VSS VBPC ARS VDD sky130_fd_pr__pfet_01v8 W=1.71 L=0.5 nf=1
XMNKS BRS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=5.3 L=6 nf=1
XMNCD VDD VBNC BRS VSS sky130_fd_pr__nfet_01v8 W=2.06 L=0.5 nf=1
XMBT1 BTN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2.12 L=6 nf=1
XMBN1 BXN OUT BTN VSS sky130_fd_pr__nfet_01v8 W=0.68 L=1 nf=1
XMBN2 VBUF VBUF BTN VSS sky130_fd_pr__nfet_01v8 W=0.68 L=1 nf=1
XMBL1 BXN BXN VDD VDD sky130_fd_pr__pfet_01v8 W=0.44 L=1 nf=1
XMBL2 VBUF BXN VDD VDD sky130_fd_pr__pfet_01v8 W=0.44 L=1 nf=1
XMBT2 BTP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=6.28 L=3 nf=1
XMBP1 BXP OUT BTP VDD sky130_fd_pr__pfet_01v8 W=0.71 L=0.5 nf=1
XMBP2 VBUF VBUF BTP VDD sky130_fd_pr__pfet_01v8 W=0.71 L=0.5 nf=1
XMBL3 BXP BXP VSS VSS sky130_fd_pr__nfet_01v8 W=0.44 L=4 nf=1
XMBL4 VBUF BXP VSS VSS sky130_fd_pr__nfet_01v8 W=0.44 L=4 nf=1
XCKP UPK VBP UPK UPK sky130_fd_pr__pfet_01v8 W=8.08 L=2 nf=2
XCKPC UPK VBPC UPK UPK sky130_fd_pr__pfet_01v8 W=2.22 L=2 nf=1
XCKN DNK IBIAS DNK DNK sky130_fd_pr__pfet_01v8 W=7.14 L=2 nf=2
XCKNC DNK VBNC DNK DNK sky130_fd_pr__pfet_01v8 W=0.45 L=2 nf=1
XCDVBN VDD IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=13.16 L=2 nf=2
XCDVBNC VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 W=12.5 L=2 nf=2
XCDVBP VSS VBP VSS VSS sky130_fd_pr__nfet_01v8 W=12.5 L=2 nf=2
XCDVBPC VSS VBPC VSS VSS sky130_fd_pr__nfet_01v8 W=12.5 L=2 nf=2
XCDBR VDD BR VDD VDD sky130_fd_pr__pfet_01v8 W=13.16 L=2 nf=2
XCDAR VSS AR VSS VSS sky130_fd_pr__nfet_01v8 W=12.5 L=2 nf=2
XCDBRS VDD BRS VDD VDD sky130_fd_pr__pfet_01v8 W=210.32 L=2 nf=22
XCDARS VSS ARS VSS VSS sky130_fd_pr__nfet_01v8 W=199.8 L=2 nf=20
.ends chargepump
