# Garbled sizes file: cp_psrc is a number, not a table of sizes.
cp_psrc = 5

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
