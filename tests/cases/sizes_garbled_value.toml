# Garbled sizes file: cp_psrc.w_um is a string, not a number.
[cp_psrc]
w_um = "sixty-four"
l_um = 2
nf = 8
rows = 2

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
