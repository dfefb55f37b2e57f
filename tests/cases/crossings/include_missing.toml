# ============================================================================
# include_missing.toml     an include that names no file
# ============================================================================

include = "tests/cases/crossings/absent.toml"
