# ============================================================================
# include_itself.toml     an include of the file itself
# ============================================================================

include = "tests/cases/crossings/include_itself.toml"
