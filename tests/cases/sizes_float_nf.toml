# Garbled sizes file: cp_psrc.nf is not a whole number of fingers.
[cp_psrc]
w_um = 64
l_um = 2
nf = 8.5
rows = 2

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
