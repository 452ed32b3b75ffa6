# Garbled sizes file: not valid TOML (cp_psrc.nf has no '=').
[cp_psrc]
w_um = 64
l_um = 2
nf 8
rows = 2

[cp_nsrc]
w_um = 32
l_um = 2
nf = 8
rows = 2
