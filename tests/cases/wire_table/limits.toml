kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 100
params = { rscale = 1.15, cscale = 1.15, cwire = 0.15e-15 }

[[spec]]
name = "delay_range"
figure = "delay.range_ps"
unit = "ps"
min = 150

[[spec]]
name = "eye_width"
figure = "lane.eye_ui"
unit = "UI"
min = 0.40
corners = ["tt"]
reason = "test case"

[[spec]]
name = "delay_supply"
figure = "delay.supply_shift_ps"
unit = "ps"
max = 1.5
corners = ["tt"]
reason = "test case"
at = { vdd = [0.65, 0.70] }

[[spec]]
name = "bias_startup"
figure = "startup.valid_ns"
unit = "ns"
max = 5
corners = ["ss_hot"]
reason = "test case"

[[spec]]
name = "ber_estimate"
figure = "model.ber_log10"
max = -12
corners = ["tt"]
reason = "test case"
stretch = true
