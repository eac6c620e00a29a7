include = "signoff/lane.limits.toml"

[library]
cells = ["bias", "pi", "clkbuf"]
schematic = "circuits/{cell}.sp"

[[corner]]
name = "hot"
process = "ff"
vdd = 0.665
temp = 105
params = {res_scale = 0.8, cap_scale = 0.8}

[[bench]]
name = "pi"
deck = "benches/pi.sp"
