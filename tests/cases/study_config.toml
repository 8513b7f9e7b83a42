include = "study_limits.toml"

[[spec]]
name = "pump_compliance"
figure = "pump.window_current_min_pct"
min = 90
unit = "%"
