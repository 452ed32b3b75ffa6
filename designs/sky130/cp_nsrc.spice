* cp_nsrc: written by hoglet cells (hoglet/design.py); do not edit
* MN, the down current source, and MNR, its bias twin (the source device of the NMOS replica stack).
* Gates VBN; sources NS (drain of the source switch SN) and NSR (drain of the replica's switch copy);
* drains B and BR (the replica node held at B_on). Body VSS (p-tap ring).
* Sizes are first estimates for 10 uA at L = 2 um, replaced by the sizing tool later.
* At these sizes the drain junction of MN (node B) is 13.9 fF at 0 V, tt, 27 C (ngspice .op,
* tests/cases/drain_junction.sp) against 14.0 fF by hand; 7.6 fF of it is the gate-edge sidewall.
* drain diffusion of MN (node B) as drawn: 4 drains each shared by two fingers, AD = 4.64 um2, PD = 2.32 um (gate edges left out), 32 um of drain-side gate edge
.subckt cp_nsrc VSS VBN NS B NSR BR
XMN B VBN NS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8
XMNR BR VBN NSR VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8
.ends cp_nsrc
