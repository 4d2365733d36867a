kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "lp_f0_nominal"
figure = "ac_lp.f0_mhz"
min = 1.8
max = 2.2
unit = "MHz"
corners = ["typical"]
samples = 30

[[spec]]
name = "lp_q"
figure = "ac_lp.q"
min = 0.607
max = 0.807
corners = ["typical", "fast_cold"]
samples = 30

# no corners, so every corner
[[spec]]
name = "lp_gain_dc"
figure = "ac_lp.gain_dc_db"
min = -0.5
max = 0.5
unit = "dB"
samples = 30

[[spec]]
name = "lp_noise"
figure = "noise_lp.vn_uvrms"
max = 120
unit = "uV rms"
