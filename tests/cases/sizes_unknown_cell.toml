# Garbled sizes file: an extra table [cp_foo] that is no cell of Hoglet.
[cp_psrc]
w_um = 64
l_um = 2
nf = 8
rows = 2

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2

[cp_foo]
w_um = 8
l_um = 1
nf = 2
rows = 1
