[[spec]]
name = "pump_mismatch"
figure = "pump.mismatch_pct"
max = 5
unit = "%"
at = {sigma_mv = 20, mismatch_seed = 1}

[[spec]]
name = "pfd_slope"
figure = "pfd.slope_pct"
min = 75
max = 100
unit = "%"

[[spec]]
name = "period_jitter"
figure = "jitter.period_pp_ps"
max = 8
unit = "ps"
