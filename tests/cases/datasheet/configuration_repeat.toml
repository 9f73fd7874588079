# ==============================================================================
# tests/cases/datasheet/configuration_repeat.toml    a row named as in the limits
# ==============================================================================

include = "signoff/ricq.limits.toml"

[[spec]]
name   = "power"
figure = "loop.power_mw"
max    = 30
unit   = "mW"
