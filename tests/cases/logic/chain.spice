** four inverters in a chain, with B tapped between the second and third
.subckt chain A B Y VDD VSS
*.PININFO A:I B:O Y:O VDD:B VSS:B
XP1 m1 A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XN1 m1 A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XP2 B m1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XN2 B m1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XP3 m3 B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XN3 m3 B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
XP4 Y m3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=2
XN4 Y m3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=2
.ends
