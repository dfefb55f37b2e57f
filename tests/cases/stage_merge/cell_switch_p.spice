* ============================================================================
* cell_switch_p.spice     rc netlist of switch_p alone, 2.5 ohm gate port to fingers
* ============================================================================
.subckt switch_p D G S VDD
X0 D__t1 G__t1 S__t1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
X1 D__t2 G__t2 S__t2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5
Rc1 G G__m 1
Rc2 G__m G__t1 3
Rc3 G__m G__t2 3
Rc4 D D__t1 0.1
Rc5 D D__t2 0.1
Cc1 G__m D 1f
.ends switch_p
