* ============================================================================
* garbled_device.spice     switch_n with a device line short of a node
* ============================================================================
.subckt switch_n D G S VSS VDD
X0 D__label1xt1 G__label2xt1 S__label0xt1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=40 l=0.5
X1 D__label1xt2 G__label2xt2 S__label0xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=40 l=0.5
X2 D__label1xt3 G__label2xt3 S__label0xt3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=40 l=0.5
.ends switch_n
