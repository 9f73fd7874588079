# ==============================================================================
# limits.toml    small limits table for the datasheet tests
# ==============================================================================

kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[corner]]
name = "ss_bcs"

[[spec]]
name   = "spur"
figure = "model.spur_dbc"
max    = -42.0
unit   = "dBc"

[[spec]]
name   = "correction"
figure = "loop.correction_pct"
min    = 20.0
unit   = "%"

[[spec]]
name    = "duty"
figure  = "duty.duty_pct"
min     = 48.0
max     = 52.0
unit    = "%"
samples = 2
corners = ["tt", "ss", "ff"]

[[spec]]
name    = "untrimmed"
figure  = "iq.error_untrimmed_deg"
unit    = "deg"
stretch = true

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 36.0
unit    = "mW"
corners = ["tt"]

[[spec]]
name   = "setup"
figure = "flow.setup_slack_ns"
min    = 0.0
unit   = "ns"
