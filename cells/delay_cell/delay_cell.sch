v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell.sch     turn-on delay: a rising edge waits, a falling edge passes} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -560 -270 0 0 {name=p2 lab=OUT}
C {iopin.sym} -560 -240 0 0 {name=p3 lab=VDD}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -150 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 -180 -180 -200 {lab=VDD}
C {lab_pin.sym} -180 -200 0 1 {name=l5 sig_type=std_logic lab=VDD}
N -180 -120 -180 -100 {lab=inb}
C {lab_pin.sym} -180 -100 0 1 {name=l6 sig_type=std_logic lab=inb}
N -220 -150 -240 -150 {lab=IN}
C {lab_pin.sym} -240 -150 0 0 {name=l7 sig_type=std_logic lab=IN}
N -180 -150 -150 -150 {lab=VDD}
C {lab_pin.sym} -150 -150 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 70 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -180 40 -180 20 {lab=inb}
C {lab_pin.sym} -180 20 0 1 {name=l9 sig_type=std_logic lab=inb}
N -180 100 -180 120 {lab=VSS}
C {lab_pin.sym} -180 120 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -220 70 -240 70 {lab=IN}
C {lab_pin.sym} -240 70 0 0 {name=l11 sig_type=std_logic lab=IN}
N -180 70 -150 70 {lab=VSS}
C {lab_pin.sym} -150 70 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -150 0 0 {name=MP2 W=0.42 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 80 -180 80 -200 {lab=VDD}
C {lab_pin.sym} 80 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 80 -120 80 -100 {lab=d}
C {lab_pin.sym} 80 -100 0 1 {name=l14 sig_type=std_logic lab=d}
N 40 -150 20 -150 {lab=inb}
C {lab_pin.sym} 20 -150 0 0 {name=l15 sig_type=std_logic lab=inb}
N 80 -150 110 -150 {lab=VDD}
C {lab_pin.sym} 110 -150 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 70 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 80 40 80 20 {lab=d}
C {lab_pin.sym} 80 20 0 1 {name=l17 sig_type=std_logic lab=d}
N 80 100 80 120 {lab=VSS}
C {lab_pin.sym} 80 120 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 40 70 20 70 {lab=inb}
C {lab_pin.sym} 20 70 0 0 {name=l19 sig_type=std_logic lab=inb}
N 80 70 110 70 {lab=VSS}
C {lab_pin.sym} 110 70 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 -150 0 0 {name=MC1 W=4 L=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 340 -180 340 -200 {lab=VSS}
C {lab_pin.sym} 340 -200 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 340 -120 340 -100 {lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 300 -150 280 -150 {lab=d}
C {lab_pin.sym} 280 -150 0 0 {name=l23 sig_type=std_logic lab=d}
N 340 -150 370 -150 {lab=VSS}
C {lab_pin.sym} 370 -150 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -150 0 0 {name=MP3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 -180 600 -200 {lab=VDD}
C {lab_pin.sym} 600 -200 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 600 -120 600 -100 {lab=e}
C {lab_pin.sym} 600 -100 0 1 {name=l26 sig_type=std_logic lab=e}
N 560 -150 540 -150 {lab=d}
C {lab_pin.sym} 540 -150 0 0 {name=l27 sig_type=std_logic lab=d}
N 600 -150 630 -150 {lab=VDD}
C {lab_pin.sym} 630 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 70 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 600 40 600 20 {lab=e}
C {lab_pin.sym} 600 20 0 1 {name=l29 sig_type=std_logic lab=e}
N 600 100 600 120 {lab=VSS}
C {lab_pin.sym} 600 120 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 560 70 540 70 {lab=d}
C {lab_pin.sym} 540 70 0 0 {name=l31 sig_type=std_logic lab=d}
N 600 70 630 70 {lab=VSS}
C {lab_pin.sym} 630 70 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -150 0 0 {name=MP4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 860 -180 860 -200 {lab=VDD}
C {lab_pin.sym} 860 -200 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 860 -120 860 -100 {lab=OUT}
C {lab_pin.sym} 860 -100 0 1 {name=l34 sig_type=std_logic lab=OUT}
N 820 -150 800 -150 {lab=e}
C {lab_pin.sym} 800 -150 0 0 {name=l35 sig_type=std_logic lab=e}
N 860 -150 890 -150 {lab=VDD}
C {lab_pin.sym} 890 -150 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 70 0 0 {name=MN4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 40 860 20 {lab=OUT}
C {lab_pin.sym} 860 20 0 1 {name=l37 sig_type=std_logic lab=OUT}
N 860 100 860 120 {lab=VSS}
C {lab_pin.sym} 860 120 0 1 {name=l38 sig_type=std_logic lab=VSS}
N 820 70 800 70 {lab=e}
C {lab_pin.sym} 800 70 0 0 {name=l39 sig_type=std_logic lab=e}
N 860 70 890 70 {lab=VSS}
C {lab_pin.sym} 890 70 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {IN rising: the long MP2 charges d and MC1 slowly, so OUT rises late.} -400 -480 0 0 0.3 0.3 {}
T {IN falling: MN2 discharges d at once, so OUT falls within three gate delays.} -400 -450 0 0 0.3 0.3 {}
T {A pulse on IN shorter than the delay leaves d below the inverter's threshold. d rests at VSS} -400 -420 0 0 0.3 0.3 {}
T {through MC1, so OUT starts low while VDD rises.} -400 -390 0 0 0.3 0.3 {}
