include = "limits.toml"

[[spec]]
name = "comp_peaking_eq0"
figure = "comp_ac.peaking_db_eq0"
unit = "dB"
min = 12
max = 13

[[spec]]
name = "comp_delay_spread"
figure = "comp_ramp.after_ctle_spread_ps"
unit = "ps"
max = 4
corners = ["tt"]
reason = "test case"

[[spec]]
name = "clock_partial_spacings"
figure = "clock_path.partial_spacings"
max = 0

[[spec]]
name = "wire_code0_edge"
figure = "clock_path.code0_edge_ps"
unit = "ps"
max = 48.5
corners = ["tt"]
at = { cwire = 0.3e-15 }
reason = "test case"
