# Grid point of the sizing proof: 10 uA, the narrow window on both kits (make proof).
name = "grid_10u_narrow"
pump_current_ua = 10.0
crystal_mhz = 18.414
reference_divider = 4
lo_divider = 342

[kit.sky130]
vdd_v = 1.8
window_lo_v = 0.7
window_hi_v = 1.1
limits = "../../signoff/chargepump_sky130.limits.toml"

[kit.sg13g2]
vdd_v = 1.2
window_lo_v = 0.45
window_hi_v = 0.75
limits = "../../signoff/chargepump_sg13g2.limits.toml"
