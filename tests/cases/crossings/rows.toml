# ============================================================================
# rows.toml     rows of two cells, some with samples or named corners
# ============================================================================

[[spec]]
name   = "window"
figure = "ramp.release_v"
min    = 1.0
max    = 1.4
cell   = "interface"

[[spec]]
name    = "window_mismatch"
figure  = "ramp.release_v"
min     = 1.0
max     = 1.4
cell    = "interface"
samples = 40

[[spec]]
name    = "window_at_one_corner"
figure  = "ramp.release_v"
min     = 1.0
max     = 1.4
cell    = "interface"
corners = ["ff_cold"]
samples = 40

[[spec]]
name   = "edge"
figure = "shifter.edge_pct"
max    = 2.0
cell   = "interface"

[[spec]]
name   = "efficiency"
figure = "drive.efficiency_pct"
min    = 95.0
cell   = "bridge"
