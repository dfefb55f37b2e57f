* ============================================================================
* switch_p.spice     schematic of a two-finger switch_p
* ============================================================================
.subckt switch_p D G S VDD
XM0 D G S VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=2
.ends
