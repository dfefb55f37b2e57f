* ============================================================================
* switch_n.spice     three extracted fingers of switch_n, one drawn flipped
* ============================================================================
.subckt switch_n D G S VSS VDD
X0 D__label1xt1 G__label2xt1 S__label0xt1 VSS__label3xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=10 as=2 ps=20 w=40 l=0.5
X1 S__label0xt2 G__label2xt2 D__label1xt2 VSS__label3xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=4 pd=40 as=8 ps=80 w=40 l=0.5
X2 D__label1xt3 G__label2xt3 S__label0xt3 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=16 pd=160 as=32 ps=320 w=40 l=0.5
Rw0 D__label1xt1 D__label1xn4 0.1
Rw1 D__label1xn4 D__label1xt2 0.1
Rw2 D__label1xn4 D__label1xt3 0.2
Rw3 S__label0xt1 S 0.05
Rw4 S__label0xt2 S 0.05
Rw5 S__label0xt3 S 0.05
Rw6 G__label2xt1 G__label2xt2 3
Rw7 G__label2xt2 G__label2xt3 3
Rw8 VSS__label3xt1 VSS 1
Rw9 VSS__label3xt2 VSS 1
Cw0 D__label1xn4 G__label2xt1 1e-15
Cw1 G__label2xt3 D__label1xt3 2f
Cw2 S__label0xt1 D__label1xt1 10e-15
Cw3 D__label1xt2 S 20e-15
Cw4 VDD__label4xn1 VSS 5e-15
Cw5 D__label1xt1 D__label1xn4 7e-15
.ends switch_n
