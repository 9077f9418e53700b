kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "rising"
figure = "amp.rising_mv"
max = 20
unit = "mV"
about = "values rising from slow_cold to fast_hot"

[[spec]]
name = "falling"
figure = "amp.falling_mv"
max = 5
unit = "mV"
about = "values falling from slow_cold to fast_hot"

[[spec]]
name = "spread"
figure = "amp.spread_ua"
min = 0.5
unit = "uA"
samples = 2
about = "samples only"

[[spec]]
name = "grid"
figure = "amp.grid_deg"
min = 35
unit = "deg"
at = {cext = ["1f", "1u"]}
about = "two conditions at every corner"

[[spec]]
name = "absent"
figure = "model.error_pct"
max = 20
unit = "%"
about = "no bench in the run"

[[spec]]
name = "agreement"
figure = "model.undershoot_error_pct"
max = 20
unit = "%"
about = "model against the transistors"

[[spec]]
name = "unknown"
figure = "logic.reset_unknown_outputs"
max = 0
about = "controller bench around the model"

[[spec]]
name = "slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "routed controller"
