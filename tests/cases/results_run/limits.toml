[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "range_low"
figure = "osc.fmin_ghz"
max = 3.5
unit = "GHz"

[[spec]]
name = "power"
figure = "cycles.power_mw"
max = 12
unit = "mW"
corners = ["tt"]

[[spec]]
name = "static_phase_error"
figure = "pump.static_error_ps"
max = 30
unit = "ps"
stretch = true

[[spec]]
name = "spread"
figure = "model.spread_pct"
min = 0.45
max = 0.55
unit = "%"
