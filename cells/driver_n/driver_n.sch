v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_n.sch     tapered driver of a low-side switch: ON high pulls GN high} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=ON}
C {opin.sym} -560 -270 0 0 {name=p2 lab=GN}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -150 0 0 {name=MP1 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 -180 -180 -200 {lab=VDD}
C {lab_pin.sym} -180 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -180 -120 -180 -100 {lab=a}
C {lab_pin.sym} -180 -100 0 1 {name=l6 sig_type=std_logic lab=a}
N -220 -150 -240 -150 {lab=ON}
C {lab_pin.sym} -240 -150 0 0 {name=l7 sig_type=std_logic lab=ON}
N -180 -150 -150 -150 {lab=VDD}
C {lab_pin.sym} -150 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 70 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -180 40 -180 20 {lab=a}
C {lab_pin.sym} -180 20 0 1 {name=l9 sig_type=std_logic lab=a}
N -180 100 -180 120 {lab=VSS}
C {lab_pin.sym} -180 120 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -220 70 -240 70 {lab=ON}
C {lab_pin.sym} -240 70 0 0 {name=l11 sig_type=std_logic lab=ON}
N -180 70 -150 70 {lab=VSS}
C {lab_pin.sym} -150 70 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -150 0 0 {name=MP2 W=7.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 80 -180 80 -200 {lab=VDD}
C {lab_pin.sym} 80 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 80 -120 80 -100 {lab=b}
C {lab_pin.sym} 80 -100 0 1 {name=l14 sig_type=std_logic lab=b}
N 40 -150 20 -150 {lab=a}
C {lab_pin.sym} 20 -150 0 0 {name=l15 sig_type=std_logic lab=a}
N 80 -150 110 -150 {lab=VDD}
C {lab_pin.sym} 110 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 70 0 0 {name=MN2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 80 40 80 20 {lab=b}
C {lab_pin.sym} 80 20 0 1 {name=l17 sig_type=std_logic lab=b}
N 80 100 80 120 {lab=VSS}
C {lab_pin.sym} 80 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 40 70 20 70 {lab=a}
C {lab_pin.sym} 20 70 0 0 {name=l19 sig_type=std_logic lab=a}
N 80 70 110 70 {lab=VSS}
C {lab_pin.sym} 110 70 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -150 0 0 {name=MP3 W=25 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 340 -180 340 -200 {lab=VDD}
C {lab_pin.sym} 340 -200 0 1 {name=l21 sig_type=std_logic lab=VDD}
N 340 -120 340 -100 {lab=c}
C {lab_pin.sym} 340 -100 0 1 {name=l22 sig_type=std_logic lab=c}
N 300 -150 280 -150 {lab=b}
C {lab_pin.sym} 280 -150 0 0 {name=l23 sig_type=std_logic lab=b}
N 340 -150 370 -150 {lab=VDD}
C {lab_pin.sym} 370 -150 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 70 0 0 {name=MN3 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 340 40 340 20 {lab=c}
C {lab_pin.sym} 340 20 0 1 {name=l25 sig_type=std_logic lab=c}
N 340 100 340 120 {lab=VSS}
C {lab_pin.sym} 340 120 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 300 70 280 70 {lab=b}
C {lab_pin.sym} 280 70 0 0 {name=l27 sig_type=std_logic lab=b}
N 340 70 370 70 {lab=VSS}
C {lab_pin.sym} 370 70 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -150 0 0 {name=MP4 W=60 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 -180 600 -200 {lab=VDD}
C {lab_pin.sym} 600 -200 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 600 -120 600 -100 {lab=GN}
C {lab_pin.sym} 600 -100 0 1 {name=l30 sig_type=std_logic lab=GN}
N 560 -150 540 -150 {lab=c}
C {lab_pin.sym} 540 -150 0 0 {name=l31 sig_type=std_logic lab=c}
N 600 -150 630 -150 {lab=VDD}
C {lab_pin.sym} 630 -150 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 70 0 0 {name=MN4 W=80 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 600 40 600 20 {lab=GN}
C {lab_pin.sym} 600 20 0 1 {name=l33 sig_type=std_logic lab=GN}
N 600 100 600 120 {lab=VSS}
C {lab_pin.sym} 600 120 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 560 70 540 70 {lab=c}
C {lab_pin.sym} 540 70 0 0 {name=l35 sig_type=std_logic lab=c}
N 600 70 630 70 {lab=VSS}
C {lab_pin.sym} 630 70 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {The last stage holds the switch off with a wide nfet, so the dv/dt of OUTA or OUTB} -400 -480 0 0 0.3 0.3 {}
T {through the switch's gate-drain capacitance cannot lift GN out of its off band.} -400 -450 0 0 0.3 0.3 {}
