include = "tests/cases/wireloads/limits.toml"

[library]
cells = ["bias", "pi"]
schematic = "circuits/{cell}.sp"

[[bench]]
name = "pi"
deck = "benches/pi.sp"

[[bench]]
name = "lane"
command = "bash benches/lane.sh lane"
cell = ["bias", "pi"]
minutes = 90

[[bench]]
name = "model"
command = "bash benches/lane.sh model"
cell = ["bias", "pi"]
minutes = 60

[[bench]]
name = "tia_ac"
deck = "benches/tia_ac.sp"

[[bench]]
name = "logic"
command = "bash benches/logic.sh"
no_corners = "the logic bench closes its loops around the model"
