# ============================================================================
# no_bound.toml     a row with neither min nor max
# ============================================================================

[[spec]]
name   = "window"
figure = "ramp.release_v"
cell   = "interface"
