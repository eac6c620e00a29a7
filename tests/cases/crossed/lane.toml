include = "signoff/lane.limits.toml"

[library]
cells = ["bias", "tia", "la", "slicer", "pi", "clkbuf", "divider", "demux", "clkload"]
schematic = "circuits/{cell}.sp"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = -20
params = {res_scale = 1.2, cap_scale = 1.2}

[[bench]]
name = "lane"
command = "bash benches/lane.sh lane"
cell = ["bias", "tia", "la", "slicer", "pi", "clkbuf", "divider", "demux", "clkload"]
minutes = 90
