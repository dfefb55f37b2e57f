# ============================================================================
# stage_only.toml     bridge rows of benches the crossings do not run
# ============================================================================

[[spec]]
name   = "standby_current"
figure = "standby.supply_current_ua"
max    = 5.0
cell   = "bridge"
