# ============================================================================
# garbled_at.toml     settings given as a bare string
# ============================================================================

[[spec]]
name   = "window"
figure = "ramp.release_v"
min    = 1.0
cell   = "interface"
at     = "cold"
