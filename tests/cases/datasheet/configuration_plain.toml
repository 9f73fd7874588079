# ==============================================================================
# tests/cases/datasheet/configuration_plain.toml    a configuration with no row of its own
# ==============================================================================

include = "signoff/ricq.limits.toml"
