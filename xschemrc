# ============================================================================
# xschemrc     xschem set-up for the project's cells and benches
# ============================================================================

source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
