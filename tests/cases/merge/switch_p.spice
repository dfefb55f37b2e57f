* ============================================================================
* switch_p.spice     two extracted fingers of switch_p on an untied substrate
* ============================================================================
.subckt switch_p D G S VDD
X0 D__label1xt1 G__label2xt1 S__label0xt1 VDD__label3xt1 sky130_fd_pr__pfet_g5v0d10v5
+ ad=6.8 pd=40.34 as=13.6 ps=80.68 w=40 l=0.5
X1 S__label0xt2 G__label2xt2 D__label1xt2 VDD__label3xt2 sky130_fd_pr__pfet_g5v0d10v5 ad=6.8 pd=40.34 as=6.8 ps=40.34 w=40 l=0.5
Rw0 D__label1xt1 D__label1xt2 0.3
Rw1 S__label0xt1 S__label0xt2 0.3
Rw2 G__label2xt1 G__label2xt2 5
Rw3 VDD__label3xt1 VDD__label3xt2 2
Cw0 D__label1xt1 G__label2xt1 100e-15
Cw1 G__label2xt2 D__label1xt2 50e-15
Cw2 D__label1xt1 untied_substrate 3e-15
Cw3 untied_substrate VDD__label3xt2 300e-15
Cw4 S__label0xt1 S__label0xt2 9e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends switch_p
