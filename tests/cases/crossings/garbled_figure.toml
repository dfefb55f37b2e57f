# ============================================================================
# garbled_figure.toml     a figure without its bench
# ============================================================================

[[spec]]
name   = "window"
figure = "release_v"
min    = 1.0
cell   = "interface"
