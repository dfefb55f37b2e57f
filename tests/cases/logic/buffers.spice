** a cell of two inverter instances, the second one doubled by m=2
.subckt buffers A Y VDD VSS
xone A mid VDD VSS inverter
xtwo mid Y VDD VSS inverter m=2
.ends

.subckt inverter IN OUT VDD VSS
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1
.ends
