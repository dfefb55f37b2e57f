* ============================================================================
* switch_n.spice     schematic of a three-finger switch_n
* ============================================================================
.subckt switch_n D G S VSS VDD
XM0 D G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=3
.ends
