v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter.sch     cross-coupled 1.8-to-5 V level shifter} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -460 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -240 0 0 {name=p3 lab=IN}
C {ipin.sym} -460 -210 0 0 {name=p4 lab=INB}
C {opin.sym} -460 -180 0 0 {name=p5 lab=OUT}
C {opin.sym} -460 -150 0 0 {name=p6 lab=OUTB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -150 -120 0 0 {name=M1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -130 -150 -130 -170 {lab=VDD}
C {lab_pin.sym} -130 -170 0 1 {name=p7 sig_type=std_logic lab=VDD}
N -130 -90 -130 -70 {lab=nb}
C {lab_pin.sym} -130 -70 0 1 {name=p8 sig_type=std_logic lab=nb}
N -170 -120 -190 -120 {lab=n}
C {lab_pin.sym} -190 -120 0 0 {name=p9 sig_type=std_logic lab=n}
N -130 -120 -100 -120 {lab=VDD}
C {lab_pin.sym} -100 -120 0 1 {name=p10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -120 0 0 {name=M2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 100 -150 100 -170 {lab=VDD}
C {lab_pin.sym} 100 -170 0 1 {name=p11 sig_type=std_logic lab=VDD}
N 100 -90 100 -70 {lab=n}
C {lab_pin.sym} 100 -70 0 1 {name=p12 sig_type=std_logic lab=n}
N 60 -120 40 -120 {lab=nb}
C {lab_pin.sym} 40 -120 0 0 {name=p13 sig_type=std_logic lab=nb}
N 100 -120 130 -120 {lab=VDD}
C {lab_pin.sym} 130 -120 0 1 {name=p14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -150 60 0 0 {name=M3 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -130 30 -130 10 {lab=nb}
C {lab_pin.sym} -130 10 0 1 {name=p15 sig_type=std_logic lab=nb}
N -130 90 -130 110 {lab=VSS}
C {lab_pin.sym} -130 110 0 1 {name=p16 sig_type=std_logic lab=VSS}
N -170 60 -190 60 {lab=IN}
C {lab_pin.sym} -190 60 0 0 {name=p17 sig_type=std_logic lab=IN}
N -130 60 -100 60 {lab=VSS}
C {lab_pin.sym} -100 60 0 1 {name=p18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 60 0 0 {name=M4 W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 100 30 100 10 {lab=n}
C {lab_pin.sym} 100 10 0 1 {name=p19 sig_type=std_logic lab=n}
N 100 90 100 110 {lab=VSS}
C {lab_pin.sym} 100 110 0 1 {name=p20 sig_type=std_logic lab=VSS}
N 60 60 40 60 {lab=INB}
C {lab_pin.sym} 40 60 0 0 {name=p21 sig_type=std_logic lab=INB}
N 100 60 130 60 {lab=VSS}
C {lab_pin.sym} 130 60 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 330 -120 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 350 -150 350 -170 {lab=VDD}
C {lab_pin.sym} 350 -170 0 1 {name=p23 sig_type=std_logic lab=VDD}
N 350 -90 350 -70 {lab=OUT}
C {lab_pin.sym} 350 -70 0 1 {name=p24 sig_type=std_logic lab=OUT}
N 310 -120 290 -120 {lab=nb}
C {lab_pin.sym} 290 -120 0 0 {name=p25 sig_type=std_logic lab=nb}
N 350 -120 380 -120 {lab=VDD}
C {lab_pin.sym} 380 -120 0 1 {name=p26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 330 60 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 350 30 350 10 {lab=OUT}
C {lab_pin.sym} 350 10 0 1 {name=p27 sig_type=std_logic lab=OUT}
N 350 90 350 110 {lab=VSS}
C {lab_pin.sym} 350 110 0 1 {name=p28 sig_type=std_logic lab=VSS}
N 310 60 290 60 {lab=nb}
C {lab_pin.sym} 290 60 0 0 {name=p29 sig_type=std_logic lab=nb}
N 350 60 380 60 {lab=VSS}
C {lab_pin.sym} 380 60 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -120 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 580 -150 580 -170 {lab=VDD}
C {lab_pin.sym} 580 -170 0 1 {name=p31 sig_type=std_logic lab=VDD}
N 580 -90 580 -70 {lab=OUTB}
C {lab_pin.sym} 580 -70 0 1 {name=p32 sig_type=std_logic lab=OUTB}
N 540 -120 520 -120 {lab=n}
C {lab_pin.sym} 520 -120 0 0 {name=p33 sig_type=std_logic lab=n}
N 580 -120 610 -120 {lab=VDD}
C {lab_pin.sym} 610 -120 0 1 {name=p34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 60 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 580 30 580 10 {lab=OUTB}
C {lab_pin.sym} 580 10 0 1 {name=p35 sig_type=std_logic lab=OUTB}
N 580 90 580 110 {lab=VSS}
C {lab_pin.sym} 580 110 0 1 {name=p36 sig_type=std_logic lab=VSS}
N 540 60 520 60 {lab=n}
C {lab_pin.sym} 520 60 0 0 {name=p37 sig_type=std_logic lab=n}
N 580 60 610 60 {lab=VSS}
C {lab_pin.sym} 610 60 0 1 {name=p38 sig_type=std_logic lab=VSS}
