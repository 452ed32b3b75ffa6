# A pump of a designer's own: 15 uA on SKY130 with a 0.4-1.4 V window (README, "Size your own
# pump"; CI signs it off at tt, ss_cold and ff_cold).
name = "own_15u"
pump_current_ua = 15.0
crystal_mhz = 18.414
reference_divider = 4
lo_divider = 342

[kit.sky130]
vdd_v = 1.8
window_lo_v = 0.4
window_hi_v = 1.4
limits = "../../signoff/chargepump_sky130.limits.toml"
