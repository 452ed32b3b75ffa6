# A good specification: 10 uA on both kits, the locked windows (a copy of specs/cp_10u.toml's values).
name = "cp_10u"
pump_current_ua = 10.0
crystal_mhz = 18.414
reference_divider = 4
lo_divider = 342

[kit.sky130]
vdd_v = 1.8
window_lo_v = 0.35
window_hi_v = 1.45
limits = "../../signoff/chargepump_sky130.limits.toml"

[kit.sg13g2]
vdd_v = 1.2
window_lo_v = 0.3
window_hi_v = 0.9
limits = "../../signoff/chargepump_sg13g2.limits.toml"
