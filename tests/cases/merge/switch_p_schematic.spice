* ============================================================================
* switch_p_schematic.spice     two-finger switch_p schematic
* ============================================================================
.subckt switch_p D G S VDD
XM0 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
XM1 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
.ends
