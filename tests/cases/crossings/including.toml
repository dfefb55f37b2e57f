# ============================================================================
# including.toml     rows of its own after those of an included file
# ============================================================================

include = "tests/cases/crossings/bridge_rows.toml"

[[spec]]
name   = "load_power"
figure = "drive.load_power_mw"
min    = 150.0
cell   = "bridge"
