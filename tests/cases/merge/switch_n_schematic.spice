* ============================================================================
* switch_n_schematic.spice     three-finger switch_n schematic
* ============================================================================
.subckt switch_n D G S VSS VDD
XM0 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
XM1 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
XM2 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
.ends
