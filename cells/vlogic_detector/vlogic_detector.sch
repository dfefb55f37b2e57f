v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vlogic_detector.sch     VLOGIC-absent detector with hysteresis} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -460 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -460 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -460 -240 0 0 {name=p3 lab=VLOGIC}
C {opin.sym} -460 -210 0 0 {name=p4 lab=OK}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -200 0 0 {name=M1 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 -230 -180 -250 {lab=VDD}
C {lab_pin.sym} -180 -250 0 1 {name=p5 sig_type=std_logic lab=VDD}
N -180 -170 -180 -150 {lab=s1}
C {lab_pin.sym} -180 -150 0 1 {name=p6 sig_type=std_logic lab=s1}
N -220 -200 -240 -200 {lab=VSS}
C {lab_pin.sym} -240 -200 0 0 {name=p7 sig_type=std_logic lab=VSS}
N -180 -200 -150 -200 {lab=VDD}
C {lab_pin.sym} -150 -200 0 1 {name=p8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -70 0 0 {name=M2 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 -100 -180 -120 {lab=s1}
C {lab_pin.sym} -180 -120 0 1 {name=p9 sig_type=std_logic lab=s1}
N -180 -40 -180 -20 {lab=s2}
C {lab_pin.sym} -180 -20 0 1 {name=p10 sig_type=std_logic lab=s2}
N -220 -70 -240 -70 {lab=VSS}
C {lab_pin.sym} -240 -70 0 0 {name=p11 sig_type=std_logic lab=VSS}
N -180 -70 -150 -70 {lab=VDD}
C {lab_pin.sym} -150 -70 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 60 0 0 {name=M3 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 30 -180 10 {lab=s2}
C {lab_pin.sym} -180 10 0 1 {name=p13 sig_type=std_logic lab=s2}
N -180 90 -180 110 {lab=s3}
C {lab_pin.sym} -180 110 0 1 {name=p14 sig_type=std_logic lab=s3}
N -220 60 -240 60 {lab=VSS}
C {lab_pin.sym} -240 60 0 0 {name=p15 sig_type=std_logic lab=VSS}
N -180 60 -150 60 {lab=VDD}
C {lab_pin.sym} -150 60 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 190 0 0 {name=M4 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 160 -180 140 {lab=s3}
C {lab_pin.sym} -180 140 0 1 {name=p17 sig_type=std_logic lab=s3}
N -180 220 -180 240 {lab=s4}
C {lab_pin.sym} -180 240 0 1 {name=p18 sig_type=std_logic lab=s4}
N -220 190 -240 190 {lab=VSS}
C {lab_pin.sym} -240 190 0 0 {name=p19 sig_type=std_logic lab=VSS}
N -180 190 -150 190 {lab=VDD}
C {lab_pin.sym} -150 190 0 1 {name=p20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 320 0 0 {name=M5 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 290 -180 270 {lab=s4}
C {lab_pin.sym} -180 270 0 1 {name=p21 sig_type=std_logic lab=s4}
N -180 350 -180 370 {lab=s5}
C {lab_pin.sym} -180 370 0 1 {name=p22 sig_type=std_logic lab=s5}
N -220 320 -240 320 {lab=VSS}
C {lab_pin.sym} -240 320 0 0 {name=p23 sig_type=std_logic lab=VSS}
N -180 320 -150 320 {lab=VDD}
C {lab_pin.sym} -150 320 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=M6 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -230 20 -250 {lab=s5}
C {lab_pin.sym} 20 -250 0 1 {name=p25 sig_type=std_logic lab=s5}
N 20 -170 20 -150 {lab=s6}
C {lab_pin.sym} 20 -150 0 1 {name=p26 sig_type=std_logic lab=s6}
N -20 -200 -40 -200 {lab=VSS}
C {lab_pin.sym} -40 -200 0 0 {name=p27 sig_type=std_logic lab=VSS}
N 20 -200 50 -200 {lab=VDD}
C {lab_pin.sym} 50 -200 0 1 {name=p28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -70 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -100 20 -120 {lab=s6}
C {lab_pin.sym} 20 -120 0 1 {name=p29 sig_type=std_logic lab=s6}
N 20 -40 20 -20 {lab=s7}
C {lab_pin.sym} 20 -20 0 1 {name=p30 sig_type=std_logic lab=s7}
N -20 -70 -40 -70 {lab=VSS}
C {lab_pin.sym} -40 -70 0 0 {name=p31 sig_type=std_logic lab=VSS}
N 20 -70 50 -70 {lab=VDD}
C {lab_pin.sym} 50 -70 0 1 {name=p32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 30 20 10 {lab=s7}
C {lab_pin.sym} 20 10 0 1 {name=p33 sig_type=std_logic lab=s7}
N 20 90 20 110 {lab=s8}
C {lab_pin.sym} 20 110 0 1 {name=p34 sig_type=std_logic lab=s8}
N -20 60 -40 60 {lab=VSS}
C {lab_pin.sym} -40 60 0 0 {name=p35 sig_type=std_logic lab=VSS}
N 20 60 50 60 {lab=VDD}
C {lab_pin.sym} 50 60 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 190 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 160 20 140 {lab=s8}
C {lab_pin.sym} 20 140 0 1 {name=p37 sig_type=std_logic lab=s8}
N 20 220 20 240 {lab=s9}
C {lab_pin.sym} 20 240 0 1 {name=p38 sig_type=std_logic lab=s9}
N -20 190 -40 190 {lab=VSS}
C {lab_pin.sym} -40 190 0 0 {name=p39 sig_type=std_logic lab=VSS}
N 20 190 50 190 {lab=VDD}
C {lab_pin.sym} 50 190 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 320 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 290 20 270 {lab=s9}
C {lab_pin.sym} 20 270 0 1 {name=p41 sig_type=std_logic lab=s9}
N 20 350 20 370 {lab=s10}
C {lab_pin.sym} 20 370 0 1 {name=p42 sig_type=std_logic lab=s10}
N -20 320 -40 320 {lab=VSS}
C {lab_pin.sym} -40 320 0 0 {name=p43 sig_type=std_logic lab=VSS}
N 20 320 50 320 {lab=VDD}
C {lab_pin.sym} 50 320 0 1 {name=p44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -200 0 0 {name=M11 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 -230 220 -250 {lab=s10}
C {lab_pin.sym} 220 -250 0 1 {name=p45 sig_type=std_logic lab=s10}
N 220 -170 220 -150 {lab=s11}
C {lab_pin.sym} 220 -150 0 1 {name=p46 sig_type=std_logic lab=s11}
N 180 -200 160 -200 {lab=VSS}
C {lab_pin.sym} 160 -200 0 0 {name=p47 sig_type=std_logic lab=VSS}
N 220 -200 250 -200 {lab=VDD}
C {lab_pin.sym} 250 -200 0 1 {name=p48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -70 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 -100 220 -120 {lab=s11}
C {lab_pin.sym} 220 -120 0 1 {name=p49 sig_type=std_logic lab=s11}
N 220 -40 220 -20 {lab=s12}
C {lab_pin.sym} 220 -20 0 1 {name=p50 sig_type=std_logic lab=s12}
N 180 -70 160 -70 {lab=VSS}
C {lab_pin.sym} 160 -70 0 0 {name=p51 sig_type=std_logic lab=VSS}
N 220 -70 250 -70 {lab=VDD}
C {lab_pin.sym} 250 -70 0 1 {name=p52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 60 0 0 {name=M13 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 30 220 10 {lab=s12}
C {lab_pin.sym} 220 10 0 1 {name=p53 sig_type=std_logic lab=s12}
N 220 90 220 110 {lab=s13}
C {lab_pin.sym} 220 110 0 1 {name=p54 sig_type=std_logic lab=s13}
N 180 60 160 60 {lab=VSS}
C {lab_pin.sym} 160 60 0 0 {name=p55 sig_type=std_logic lab=VSS}
N 220 60 250 60 {lab=VDD}
C {lab_pin.sym} 250 60 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 190 0 0 {name=M14 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 160 220 140 {lab=s13}
C {lab_pin.sym} 220 140 0 1 {name=p57 sig_type=std_logic lab=s13}
N 220 220 220 240 {lab=s14}
C {lab_pin.sym} 220 240 0 1 {name=p58 sig_type=std_logic lab=s14}
N 180 190 160 190 {lab=VSS}
C {lab_pin.sym} 160 190 0 0 {name=p59 sig_type=std_logic lab=VSS}
N 220 190 250 190 {lab=VDD}
C {lab_pin.sym} 250 190 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 320 0 0 {name=M15 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 220 290 220 270 {lab=s14}
C {lab_pin.sym} 220 270 0 1 {name=p61 sig_type=std_logic lab=s14}
N 220 350 220 370 {lab=s15}
C {lab_pin.sym} 220 370 0 1 {name=p62 sig_type=std_logic lab=s15}
N 180 320 160 320 {lab=VSS}
C {lab_pin.sym} 160 320 0 0 {name=p63 sig_type=std_logic lab=VSS}
N 220 320 250 320 {lab=VDD}
C {lab_pin.sym} 250 320 0 1 {name=p64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M16 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 -230 420 -250 {lab=s15}
C {lab_pin.sym} 420 -250 0 1 {name=p65 sig_type=std_logic lab=s15}
N 420 -170 420 -150 {lab=s16}
C {lab_pin.sym} 420 -150 0 1 {name=p66 sig_type=std_logic lab=s16}
N 380 -200 360 -200 {lab=VSS}
C {lab_pin.sym} 360 -200 0 0 {name=p67 sig_type=std_logic lab=VSS}
N 420 -200 450 -200 {lab=VDD}
C {lab_pin.sym} 450 -200 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -70 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 -100 420 -120 {lab=s16}
C {lab_pin.sym} 420 -120 0 1 {name=p69 sig_type=std_logic lab=s16}
N 420 -40 420 -20 {lab=s17}
C {lab_pin.sym} 420 -20 0 1 {name=p70 sig_type=std_logic lab=s17}
N 380 -70 360 -70 {lab=VSS}
C {lab_pin.sym} 360 -70 0 0 {name=p71 sig_type=std_logic lab=VSS}
N 420 -70 450 -70 {lab=VDD}
C {lab_pin.sym} 450 -70 0 1 {name=p72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 60 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 30 420 10 {lab=s17}
C {lab_pin.sym} 420 10 0 1 {name=p73 sig_type=std_logic lab=s17}
N 420 90 420 110 {lab=s18}
C {lab_pin.sym} 420 110 0 1 {name=p74 sig_type=std_logic lab=s18}
N 380 60 360 60 {lab=VSS}
C {lab_pin.sym} 360 60 0 0 {name=p75 sig_type=std_logic lab=VSS}
N 420 60 450 60 {lab=VDD}
C {lab_pin.sym} 450 60 0 1 {name=p76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 190 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 160 420 140 {lab=s18}
C {lab_pin.sym} 420 140 0 1 {name=p77 sig_type=std_logic lab=s18}
N 420 220 420 240 {lab=s19}
C {lab_pin.sym} 420 240 0 1 {name=p78 sig_type=std_logic lab=s19}
N 380 190 360 190 {lab=VSS}
C {lab_pin.sym} 360 190 0 0 {name=p79 sig_type=std_logic lab=VSS}
N 420 190 450 190 {lab=VDD}
C {lab_pin.sym} 450 190 0 1 {name=p80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 320 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 420 290 420 270 {lab=s19}
C {lab_pin.sym} 420 270 0 1 {name=p81 sig_type=std_logic lab=s19}
N 420 350 420 370 {lab=x}
C {lab_pin.sym} 420 370 0 1 {name=p82 sig_type=std_logic lab=x}
N 380 320 360 320 {lab=VSS}
C {lab_pin.sym} 360 320 0 0 {name=p83 sig_type=std_logic lab=VSS}
N 420 320 450 320 {lab=VDD}
C {lab_pin.sym} 450 320 0 1 {name=p84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 650 -200 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 670 -230 670 -250 {lab=VDD}
C {lab_pin.sym} 670 -250 0 1 {name=p85 sig_type=std_logic lab=VDD}
N 670 -170 670 -150 {lab=s6}
C {lab_pin.sym} 670 -150 0 1 {name=p86 sig_type=std_logic lab=s6}
N 630 -200 610 -200 {lab=hy}
C {lab_pin.sym} 610 -200 0 0 {name=p87 sig_type=std_logic lab=hy}
N 670 -200 700 -200 {lab=VDD}
C {lab_pin.sym} 700 -200 0 1 {name=p88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 650 200 0 0 {name=M22 W=1.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 670 170 670 150 {lab=x}
C {lab_pin.sym} 670 150 0 1 {name=p89 sig_type=std_logic lab=x}
N 670 230 670 250 {lab=sn}
C {lab_pin.sym} 670 250 0 1 {name=p90 sig_type=std_logic lab=sn}
N 630 200 610 200 {lab=VLOGIC}
C {lab_pin.sym} 610 200 0 0 {name=p91 sig_type=std_logic lab=VLOGIC}
N 670 200 700 200 {lab=VSS}
C {lab_pin.sym} 700 200 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 650 400 0 0 {name=M29 W=1.6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 670 370 670 350 {lab=sn}
C {lab_pin.sym} 670 350 0 1 {name=p117 sig_type=std_logic lab=sn}
N 670 430 670 450 {lab=VSS}
C {lab_pin.sym} 670 450 0 1 {name=p118 sig_type=std_logic lab=VSS}
N 630 400 610 400 {lab=VLOGIC}
C {lab_pin.sym} 610 400 0 0 {name=p119 sig_type=std_logic lab=VLOGIC}
N 670 400 700 400 {lab=VSS}
C {lab_pin.sym} 700 400 0 1 {name=p120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -200 0 0 {name=M23 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 920 -230 920 -250 {lab=VDD}
C {lab_pin.sym} 920 -250 0 1 {name=p93 sig_type=std_logic lab=VDD}
N 920 -170 920 -150 {lab=hy}
C {lab_pin.sym} 920 -150 0 1 {name=p94 sig_type=std_logic lab=hy}
N 880 -200 860 -200 {lab=x}
C {lab_pin.sym} 860 -200 0 0 {name=p95 sig_type=std_logic lab=x}
N 920 -200 950 -200 {lab=VDD}
C {lab_pin.sym} 950 -200 0 1 {name=p96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -20 0 0 {name=M24 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 920 -50 920 -70 {lab=hy}
C {lab_pin.sym} 920 -70 0 1 {name=p97 sig_type=std_logic lab=hy}
N 920 10 920 30 {lab=VSS}
C {lab_pin.sym} 920 30 0 1 {name=p98 sig_type=std_logic lab=VSS}
N 880 -20 860 -20 {lab=x}
C {lab_pin.sym} 860 -20 0 0 {name=p99 sig_type=std_logic lab=x}
N 920 -20 950 -20 {lab=VSS}
C {lab_pin.sym} 950 -20 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1120 -200 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1140 -230 1140 -250 {lab=VDD}
C {lab_pin.sym} 1140 -250 0 1 {name=p101 sig_type=std_logic lab=VDD}
N 1140 -170 1140 -150 {lab=okb}
C {lab_pin.sym} 1140 -150 0 1 {name=p102 sig_type=std_logic lab=okb}
N 1100 -200 1080 -200 {lab=hy}
C {lab_pin.sym} 1080 -200 0 0 {name=p103 sig_type=std_logic lab=hy}
N 1140 -200 1170 -200 {lab=VDD}
C {lab_pin.sym} 1170 -200 0 1 {name=p104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1120 -20 0 0 {name=M26 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1140 -50 1140 -70 {lab=okb}
C {lab_pin.sym} 1140 -70 0 1 {name=p105 sig_type=std_logic lab=okb}
N 1140 10 1140 30 {lab=VSS}
C {lab_pin.sym} 1140 30 0 1 {name=p106 sig_type=std_logic lab=VSS}
N 1100 -20 1080 -20 {lab=hy}
C {lab_pin.sym} 1080 -20 0 0 {name=p107 sig_type=std_logic lab=hy}
N 1140 -20 1170 -20 {lab=VSS}
C {lab_pin.sym} 1170 -20 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1340 -200 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1360 -230 1360 -250 {lab=VDD}
C {lab_pin.sym} 1360 -250 0 1 {name=p109 sig_type=std_logic lab=VDD}
N 1360 -170 1360 -150 {lab=OK}
C {lab_pin.sym} 1360 -150 0 1 {name=p110 sig_type=std_logic lab=OK}
N 1320 -200 1300 -200 {lab=okb}
C {lab_pin.sym} 1300 -200 0 0 {name=p111 sig_type=std_logic lab=okb}
N 1360 -200 1390 -200 {lab=VDD}
C {lab_pin.sym} 1390 -200 0 1 {name=p112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1340 -20 0 0 {name=M28 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1360 -50 1360 -70 {lab=OK}
C {lab_pin.sym} 1360 -70 0 1 {name=p113 sig_type=std_logic lab=OK}
N 1360 10 1360 30 {lab=VSS}
C {lab_pin.sym} 1360 30 0 1 {name=p114 sig_type=std_logic lab=VSS}
N 1320 -20 1300 -20 {lab=okb}
C {lab_pin.sym} 1300 -20 0 0 {name=p115 sig_type=std_logic lab=okb}
N 1360 -20 1390 -20 {lab=VSS}
C {lab_pin.sym} 1390 -20 0 1 {name=p116 sig_type=std_logic lab=VSS}
