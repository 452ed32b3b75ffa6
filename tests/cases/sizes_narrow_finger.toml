# Sizes below the kit's rules: cp_psrc fingers 0.2 um wide (w_um 1.6 over nf 8), under difftap.2 0.42 um.
[cp_psrc]
w_um = 1.6
l_um = 2
nf = 8
rows = 2

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
