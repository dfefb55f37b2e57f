# ============================================================================
# include_garbled.toml     an include that is no path
# ============================================================================

include = 3
