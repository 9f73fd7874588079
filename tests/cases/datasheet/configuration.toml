# ==============================================================================
# tests/cases/datasheet/configuration.toml    a configuration with a row of its own
# ==============================================================================

include = "signoff/ricq.limits.toml"

[[spec]]
name    = "settled"
figure  = "iq.residual_worst_mv"
min     = -0.1
max     = 0.1
unit    = "mV"
samples = 2
corners = ["tt", "ss"]
about   = "a row of the configuration itself, not of the limits"
