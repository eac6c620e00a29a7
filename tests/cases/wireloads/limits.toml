kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {res_scale = 1.2, cap_scale = 1.2}

[[spec]]
name = "pi_codes"
figure = "pi.codes"
min = 64
max = 64
unit = "codes"

[[spec]]
name = "pi_inl"
figure = "pi.inl_deg"
max = 14
unit = "degrees"
corners = ["ss"]
reason = "slow corner"

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 60
unit = "mV"

[[spec]]
name = "eye_agreement"
figure = "lane.eye_agreement_pct"
max = 20
unit = "%"

[[spec]]
name = "jitter_tolerance"
figure = "model.jtol_ber"
max = 1e-12

[[spec]]
name = "lane20_errors"
figure = "lane20.errors"
max = 0
stretch = true
unit = "bits"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "once"
