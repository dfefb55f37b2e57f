v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_stage.sch     true and complement of one VLOGIC input} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -380 -300 0 0 {name=p1 lab=VLOGIC}
C {iopin.sym} -380 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -380 -240 0 0 {name=p3 lab=IN}
C {opin.sym} -380 -210 0 0 {name=p4 lab=OUT}
C {opin.sym} -380 -180 0 0 {name=p5 lab=OUTB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 -120 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -80 -150 -80 -170 {lab=VLOGIC}
C {lab_pin.sym} -80 -170 0 1 {name=p6 sig_type=std_logic lab=VLOGIC}
N -80 -90 -80 -70 {lab=OUTB}
C {lab_pin.sym} -80 -70 0 1 {name=p7 sig_type=std_logic lab=OUTB}
N -120 -120 -140 -120 {lab=IN}
C {lab_pin.sym} -140 -120 0 0 {name=p8 sig_type=std_logic lab=IN}
N -80 -120 -50 -120 {lab=VLOGIC}
C {lab_pin.sym} -50 -120 0 1 {name=p9 sig_type=std_logic lab=VLOGIC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -100 60 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -80 30 -80 10 {lab=OUTB}
C {lab_pin.sym} -80 10 0 1 {name=p10 sig_type=std_logic lab=OUTB}
N -80 90 -80 110 {lab=VSS}
C {lab_pin.sym} -80 110 0 1 {name=p11 sig_type=std_logic lab=VSS}
N -120 60 -140 60 {lab=IN}
C {lab_pin.sym} -140 60 0 0 {name=p12 sig_type=std_logic lab=IN}
N -80 60 -50 60 {lab=VSS}
C {lab_pin.sym} -50 60 0 1 {name=p13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 150 -120 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 170 -150 170 -170 {lab=VLOGIC}
C {lab_pin.sym} 170 -170 0 1 {name=p14 sig_type=std_logic lab=VLOGIC}
N 170 -90 170 -70 {lab=OUT}
C {lab_pin.sym} 170 -70 0 1 {name=p15 sig_type=std_logic lab=OUT}
N 130 -120 110 -120 {lab=OUTB}
C {lab_pin.sym} 110 -120 0 0 {name=p16 sig_type=std_logic lab=OUTB}
N 170 -120 200 -120 {lab=VLOGIC}
C {lab_pin.sym} 200 -120 0 1 {name=p17 sig_type=std_logic lab=VLOGIC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 150 60 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 170 30 170 10 {lab=OUT}
C {lab_pin.sym} 170 10 0 1 {name=p18 sig_type=std_logic lab=OUT}
N 170 90 170 110 {lab=VSS}
C {lab_pin.sym} 170 110 0 1 {name=p19 sig_type=std_logic lab=VSS}
N 130 60 110 60 {lab=OUTB}
C {lab_pin.sym} 110 60 0 0 {name=p20 sig_type=std_logic lab=OUTB}
N 170 60 200 60 {lab=VSS}
C {lab_pin.sym} 200 60 0 1 {name=p21 sig_type=std_logic lab=VSS}
