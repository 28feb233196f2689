[[spec]]
name = "range_low"
figure = "osc.fmin_ghz"
max = 3.5
unit = "GHz"

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "spread"
figure = "model.spread_pct"
min = 0.45
max = 0.55
unit = "%"

[[spec]]
name = "count"
figure = "cycles.count_errors"
max = 0

[[spec]]
name = "static_phase_error"
figure = "pump.static_error_ps"
max = 30
unit = "ps"
stretch = true

[[spec]]
name = "flow_routing"
figure = "flow.violations"
max = 0
corners = ["tt"]
