* cp_psrc: written by hoglet cells (hoglet/design.py); do not edit
* MP, the up current source, and MPR, its bias twin (the source device of the PMOS replica stack).
* Gates VBP; sources PS (drain of the source switch SP) and PSR (drain of the replica's always-on
* switch copy); drains A and AR (the replica node held at A_on). Body VDD (n-well, n-tap ring).
* Sizes are first estimates for 10 uA at L = 2 um, replaced by the sizing tool later.
* Node A capacitance is the pump's central budget (design review O2, B1). At these sizes the drain
* junction of MP is 22.2 fF at 0 V, tt, 27 C (ngspice .op of the kit model with the drawn AD and PD,
* tests/cases/drain_junction.sp) against 22.5 fF by hand (cj AD + cjsw PD + cjswg W from the kit's
* tt parameters); 15 fF of it is the gate-edge sidewall of 64 um of gate. That alone is four times
* the 5.5 fF that C_A + C_B may total uncancelled: the turn-on charge must be cancelled.
* drain diffusion of MP (node A) as drawn: 4 drains each shared by two fingers, AD = 9.28 um2, PD = 2.32 um (gate edges left out), 64 um of drain-side gate edge
.subckt cp_psrc VDD VBP PS A PSR AR
XMP A VBP PS VDD sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8
XMPR AR VBP PSR VDD sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8
.ends cp_psrc
