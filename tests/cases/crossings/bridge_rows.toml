# ============================================================================
# bridge_rows.toml     stage rows on benches run and not run
# ============================================================================

[[spec]]
name   = "efficiency"
figure = "drive.efficiency_pct"
min    = 95.0
cell   = "bridge"

[[spec]]
name   = "dead_time"
figure = "overlap.dead_time_ns"
min    = 5.0
cell   = "bridge"

[[spec]]
name    = "dead_time_mismatch"
figure  = "overlap.dead_time_ns"
min     = 5.0
cell    = "bridge"
samples = 40

[[spec]]
name    = "turn_on_vds"
figure  = "drive.turn_on_vds_v"
max     = 1.0
cell    = "bridge"
corners = ["tt"]

[[spec]]
name   = "standby_current"
figure = "standby.supply_current_ua"
max    = 5.0
cell   = "bridge"
at     = {temp = 27}

[[spec]]
name   = "gate_edge_cold"
figure = "drive.gate_edge_pct"
max    = 2.0
cell   = "bridge"
at     = {temp = -40}

[[spec]]
name   = "sequencing_both_on"
figure = "sequencing.both_on_ns"
max    = 0.0
cell   = "bridge"
