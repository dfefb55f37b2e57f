* ============================================================================
* cell_switch_n.spice     rc netlist of switch_n alone, 2 ohm gate port to fingers
* ============================================================================
.subckt switch_n D G S VSS VDD
X0 D__t1 G__t1 S__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
X1 S__t2 G__t2 D__t2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
X2 D__t3 G__t3 S__t3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
Rc1 G G__m 1
Rc2 G__m G__t1 3
Rc3 G__m G__t2 3
Rc4 G__m G__t3 3
.ends switch_n
