* chargepump: written by hoglet size specs/cp_10u.toml --kit sg13g2; do not edit
* Sized by the tool from the specification, the kit's gm/ID tables and its Pelgrom fit; sizes a
* role, every device of the role alike. The turn-on follows doc/turn-on-plan.md; sizing.json gives
* each turn-on term's hand figure.
.subckt chargepump VDD VSS IBIAS UP DN OUT
XMIUN UPB UP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIUP UPB UP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMIDN DNB DN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIDP DNB DN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMIU1N UPX1 UPB VSS VSS sg13_lv_nmos w=0.15u l=1.2u ng=1
XMIU1P UPX1 UPB VDD VDD sg13_lv_pmos w=0.3u l=1.2u ng=1
XMIU2N UPX UPX1 VSS VSS sg13_lv_nmos w=0.15u l=1.2u ng=1
XMIU2P UPX UPX1 VDD VDD sg13_lv_pmos w=0.3u l=1.2u ng=1
XMID1N DNX1 DN VSS VSS sg13_lv_nmos w=0.15u l=1.2u ng=1
XMID1P DNX1 DN VDD VDD sg13_lv_pmos w=0.3u l=1.2u ng=1
XMID2N DND DNX1 VSS VSS sg13_lv_nmos w=0.15u l=1.2u ng=1
XMID2P DND DNX1 VDD VDD sg13_lv_pmos w=0.3u l=1.2u ng=1
XMIUS1N UPS1 UPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIUS1P UPS1 UPB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIUS2N SPG UPS1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIUS2P SPG UPS1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMIUKN UPK UPS1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIUKP UPK UPS1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMIDS1N DNS1 DNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIDS1P DNS1 DNB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIDS2N DNS2 DNS1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIDS2P DNS2 DNS1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMIDS3N SNG DNS2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIDS3P SNG DNS2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMIDKN DNK DNS2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIDKP DNK DNS2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNAUP1 PCUB UP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNAUP2 PCUB UPX VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNAUN1 PCUB UP NAUX VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNAUN2 NAUX UPX VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNODP1 NODX DNB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNODP2 PCD DND NODX VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNODN1 PCD DNB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNODN2 PCD DND VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XSP PS SPG VDD VDD sg13_lv_pmos w=14.85u l=0.13u ng=3
XMP A VBP PS VDD sg13_lv_pmos w=91.36u l=2u ng=16
XMPC OUT GPC A VDD sg13_lv_pmos w=12.8u l=0.5u ng=16
XMNC OUT GNC B VSS sg13_lv_nmos w=5.76u l=0.5u ng=8
XMN B IBIAS NS VSS sg13_lv_nmos w=39.2u l=6u ng=8
XSN NS SNG VSS VSS sg13_lv_nmos w=5.85u l=0.13u ng=1
XMGPU GPC UP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMGPP GPC UPB VBPC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMGPN GPC UP VBPC VSS sg13_lv_nmos w=5.37u l=0.13u ng=1
XMGND GNC DNB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMGNN GNC DN VBNC VSS sg13_lv_nmos w=0.88u l=0.13u ng=1
XMGNP GNC DNB VBNC VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSW1N A UPB VBUF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSW1P A UP VBUF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSW2N B DNB VBUF VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XSW2P B DN VBUF VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XSPCU A PCUB ARS VDD sg13_lv_pmos w=3.53u l=0.13u ng=1
XSPCD B PCD BRS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1
XSPR PSR VSS VDD VDD sg13_lv_pmos w=14.85u l=0.13u ng=3
XMPR AR VBP PSR VDD sg13_lv_pmos w=91.36u l=2u ng=16
XMPCR VBP VBPC AR VDD sg13_lv_pmos w=12.8u l=0.5u ng=16
XMNCR VBP VBNC BR VSS sg13_lv_nmos w=5.76u l=0.5u ng=8
XMNR BR IBIAS NSR VSS sg13_lv_nmos w=39.2u l=6u ng=8
XSNR NSR VDD VSS VSS sg13_lv_nmos w=5.85u l=0.13u ng=1
XMNCI IBIAS VBNC BI VSS sg13_lv_nmos w=5.76u l=0.5u ng=8
XMNI BI IBIAS NSI VSS sg13_lv_nmos w=39.2u l=6u ng=8
XSNI NSI VDD VSS VSS sg13_lv_nmos w=5.85u l=0.13u ng=1
XMBPS VBNC VBPC VDD VDD sg13_lv_pmos w=6.57u l=16u ng=1
XMBNC VBNC VBNC VSS VSS sg13_lv_nmos w=1.07u l=16u ng=1
XMBNS VBPC IBIAS VSS VSS sg13_lv_nmos w=4.9u l=6u ng=1
XMBPC VBPC VBPC VDD VDD sg13_lv_pmos w=6.57u l=16u ng=1
XMPKS ARS VBP VDD VDD sg13_lv_pmos w=5.71u l=2u ng=1
XMPCD VSS VBPC ARS VDD sg13_lv_pmos w=0.8u l=0.5u ng=1
XMNKS BRS IBIAS VSS VSS sg13_lv_nmos w=4.9u l=6u ng=1
XMNCD VDD VBNC BRS VSS sg13_lv_nmos w=0.72u l=0.5u ng=1
XMBT1 BTN IBIAS VSS VSS sg13_lv_nmos w=3.92u l=6u ng=1
XMBN1 BXN OUT BTN VSS sg13_lv_nmos w=0.28u l=0.5u ng=1
XMBN2 VBUF VBUF BTN VSS sg13_lv_nmos w=0.28u l=0.5u ng=1
XMBL1 BXN BXN VDD VDD sg13_lv_pmos w=0.2u l=0.5u ng=1
XMBL2 VBUF BXN VDD VDD sg13_lv_pmos w=0.2u l=0.5u ng=1
XMBT2 BTP VBP VDD VDD sg13_lv_pmos w=9.14u l=2u ng=2
XMBP1 BXP OUT BTP VDD sg13_lv_pmos w=0.47u l=0.5u ng=1
XMBP2 VBUF VBUF BTP VDD sg13_lv_pmos w=0.47u l=0.5u ng=1
XMBL3 BXP BXP VSS VSS sg13_lv_nmos w=0.18u l=2u ng=1
XMBL4 VBUF BXP VSS VSS sg13_lv_nmos w=0.18u l=2u ng=1
XCKP UPK VBP UPK UPK sg13_lv_pmos w=4.09u l=2u ng=1
XCKPC UPK VBPC UPK UPK sg13_lv_pmos w=0.7u l=2u ng=1
XCKN DNK IBIAS DNK DNK sg13_lv_pmos w=5.75u l=2u ng=1
XCKNC DNK VBNC DNK DNK sg13_lv_pmos w=0.23u l=2u ng=1
XCDVBN VDD IBIAS VDD VDD sg13_lv_pmos w=8.12u l=2u ng=2
XCDVBNC VSS VBNC VSS VSS sg13_lv_nmos w=7.82u l=2u ng=2
XCDVBP VSS VBP VSS VSS sg13_lv_nmos w=7.82u l=2u ng=2
XCDVBPC VSS VBPC VSS VSS sg13_lv_nmos w=7.82u l=2u ng=2
XCDBR VDD BR VDD VDD sg13_lv_pmos w=8.12u l=2u ng=2
XCDAR VSS AR VSS VSS sg13_lv_nmos w=7.82u l=2u ng=2
XCDBRS VDD BRS VDD VDD sg13_lv_pmos w=130u l=2u ng=20
XCDARS VSS ARS VSS VSS sg13_lv_nmos w=125.1u l=2u ng=18
.ends chargepump
