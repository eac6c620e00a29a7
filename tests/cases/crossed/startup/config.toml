include = "signoff/lane.limits.toml"

[library]
cells = ["bias", "la"]
schematic = "circuits/{cell}.sp"

[[corner]]
name = "cold"
process = "ss"
vdd = 0.665
temp = -20
params = {res_scale = 1.2, cap_scale = 1.2}

[[bench]]
name = "bias_startup"
deck = "benches/bias_startup.sp"
