# Garbled sizes file: cp_psrc carries an unknown key wl_um.
[cp_psrc]
w_um = 64
l_um = 2
nf = 8
rows = 2
wl_um = 32

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
