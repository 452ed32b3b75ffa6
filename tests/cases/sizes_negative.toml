# Garbled sizes file: cp_psrc.l_um is negative.
[cp_psrc]
w_um = 64
l_um = -2
nf = 8
rows = 2

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
