# Garbled sizes file: cp_psrc has no l_um.
[cp_psrc]
w_um = 64
nf = 8
rows = 2

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
