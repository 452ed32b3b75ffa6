* cp_psrc: written by hoglet layout --kit sky130 --sizing build/sky130/sizing.json; do not edit
* MP, the up current source, with MPR, its twin in the replica stack.
* pattern DABBAABBAABBAD
* drain diffusion of MP (node A) as drawn: 6 drains each shared by two fingers, AD = 9.10 um2, PD = 3.48 um (gate edges left out), 62.76 um of drain-side gate edge
.subckt cp_psrc VDD VBP PS A PSR AR
XMP A VBP PS VDD sky130_fd_pr__pfet_01v8 W=62.76 L=3 nf=12
XMPR AR VBP PSR VDD sky130_fd_pr__pfet_01v8 W=62.76 L=3 nf=12
.ends cp_psrc
