# Sizes below the kit's rules: cp_psrc gate length 0.1 um, under poly.1a 0.15 um.
[cp_psrc]
w_um = 64
l_um = 0.1
nf = 8
rows = 2

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
