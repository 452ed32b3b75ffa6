* cp_nsrc: written by hoglet layout --kit sky130 --sizing build/sky130/sizing.json; do not edit
* MN, the down current source, with MNR, its twin in the replica stack, and MNI, the input diode's.
* pattern DABCCBAD
* drain diffusion of MN (node B) as drawn: 2 drains each shared by two fingers, AD = 3.07 um2, PD = 1.16 um (gate edges left out), 21.2 um of drain-side gate edge
.subckt cp_nsrc VSS IBIAS NS B NSR BR NSI BI
XMN B IBIAS NS VSS sky130_fd_pr__nfet_01v8 W=21.2 L=6 nf=4
XMNR BR IBIAS NSR VSS sky130_fd_pr__nfet_01v8 W=21.2 L=6 nf=4
XMNI BI IBIAS NSI VSS sky130_fd_pr__nfet_01v8 W=21.2 L=6 nf=4
.ends cp_nsrc
