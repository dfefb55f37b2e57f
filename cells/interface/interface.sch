v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interface.sch     inputs, level shifters and VLOGIC detector} -400 -560 0 0 0.5 0.5 {}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -270 0 0 {name=p2 lab=VLOGIC}
C {iopin.sym} -700 -240 0 0 {name=p3 lab=VSS}
C {ipin.sym} -700 -210 0 0 {name=p4 lab=EN}
C {ipin.sym} -700 -180 0 0 {name=p5 lab=PHA}
C {ipin.sym} -700 -150 0 0 {name=p6 lab=PHB}
C {opin.sym} -700 -120 0 0 {name=p7 lab=EN_H}
C {opin.sym} -700 -90 0 0 {name=p8 lab=ENB_H}
C {opin.sym} -700 -60 0 0 {name=p9 lab=PHA_H}
C {opin.sym} -700 -30 0 0 {name=p10 lab=PHB_H}
C {opin.sym} -700 0 0 0 {name=p11 lab=VLOGIC_OK}
C {input_stage/input_stage.sym} -300 -200 0 0 {name=xin_en}
C {lab_pin.sym} -400 -210 0 0 {name=p12 sig_type=std_logic lab=EN}
C {lab_pin.sym} -200 -210 0 1 {name=p13 sig_type=std_logic lab=en_t}
C {lab_pin.sym} -200 -190 0 1 {name=p14 sig_type=std_logic lab=en_c}
C {lab_pin.sym} -360 -250 0 1 {name=p15 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -360 -150 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {level_shifter/level_shifter.sym} 100 -200 0 0 {name=xls_en}
C {lab_pin.sym} 0 -210 0 0 {name=p17 sig_type=std_logic lab=en_t}
C {lab_pin.sym} 0 -190 0 0 {name=p18 sig_type=std_logic lab=en_c}
C {lab_pin.sym} 200 -210 0 1 {name=p19 sig_type=std_logic lab=en_s}
C {lab_pin.sym} 200 -190 0 1 {name=p20 sig_type=std_logic lab=en_sb}
C {lab_pin.sym} 40 -250 0 1 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -150 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {input_stage/input_stage.sym} -300 20 0 0 {name=xin_pha}
C {lab_pin.sym} -400 10 0 0 {name=p23 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -200 10 0 1 {name=p24 sig_type=std_logic lab=pha_t}
C {lab_pin.sym} -200 30 0 1 {name=p25 sig_type=std_logic lab=pha_c}
C {lab_pin.sym} -360 -30 0 1 {name=p26 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -360 70 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {level_shifter/level_shifter.sym} 100 20 0 0 {name=xls_pha}
C {lab_pin.sym} 0 10 0 0 {name=p28 sig_type=std_logic lab=pha_t}
C {lab_pin.sym} 0 30 0 0 {name=p29 sig_type=std_logic lab=pha_c}
C {lab_pin.sym} 200 10 0 1 {name=p30 sig_type=std_logic lab=PHA_H}
C {lab_pin.sym} 200 30 0 1 {name=p31 sig_type=std_logic lab=pha_sb}
C {lab_pin.sym} 40 -30 0 1 {name=p32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 70 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {input_stage/input_stage.sym} -300 240 0 0 {name=xin_phb}
C {lab_pin.sym} -400 230 0 0 {name=p34 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -200 230 0 1 {name=p35 sig_type=std_logic lab=phb_t}
C {lab_pin.sym} -200 250 0 1 {name=p36 sig_type=std_logic lab=phb_c}
C {lab_pin.sym} -360 190 0 1 {name=p37 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -360 290 0 1 {name=p38 sig_type=std_logic lab=VSS}
C {level_shifter/level_shifter.sym} 100 240 0 0 {name=xls_phb}
C {lab_pin.sym} 0 230 0 0 {name=p39 sig_type=std_logic lab=phb_t}
C {lab_pin.sym} 0 250 0 0 {name=p40 sig_type=std_logic lab=phb_c}
C {lab_pin.sym} 200 230 0 1 {name=p41 sig_type=std_logic lab=PHB_H}
C {lab_pin.sym} 200 250 0 1 {name=p42 sig_type=std_logic lab=phb_sb}
C {lab_pin.sym} 40 190 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 290 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {vlogic_detector/vlogic_detector.sym} 100 500 0 0 {name=xdet}
C {lab_pin.sym} 0 500 0 0 {name=p45 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} 200 500 0 1 {name=p46 sig_type=std_logic lab=VLOGIC_OK}
C {lab_pin.sym} 40 460 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 540 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 550 -200 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 570 -230 570 -250 {lab=VDD}
C {lab_pin.sym} 570 -250 0 1 {name=p49 sig_type=std_logic lab=VDD}
N 570 -170 570 -150 {lab=ENB_H}
C {lab_pin.sym} 570 -150 0 1 {name=p50 sig_type=std_logic lab=ENB_H}
N 530 -200 510 -200 {lab=en_s}
C {lab_pin.sym} 510 -200 0 0 {name=p51 sig_type=std_logic lab=en_s}
N 570 -200 600 -200 {lab=VDD}
C {lab_pin.sym} 600 -200 0 1 {name=p52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 750 -200 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 770 -230 770 -250 {lab=VDD}
C {lab_pin.sym} 770 -250 0 1 {name=p53 sig_type=std_logic lab=VDD}
N 770 -170 770 -150 {lab=ENB_H}
C {lab_pin.sym} 770 -150 0 1 {name=p54 sig_type=std_logic lab=ENB_H}
N 730 -200 710 -200 {lab=VLOGIC_OK}
C {lab_pin.sym} 710 -200 0 0 {name=p55 sig_type=std_logic lab=VLOGIC_OK}
N 770 -200 800 -200 {lab=VDD}
C {lab_pin.sym} 800 -200 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 -20 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 570 -50 570 -70 {lab=ENB_H}
C {lab_pin.sym} 570 -70 0 1 {name=p57 sig_type=std_logic lab=ENB_H}
N 570 10 570 30 {lab=stack}
C {lab_pin.sym} 570 30 0 1 {name=p58 sig_type=std_logic lab=stack}
N 530 -20 510 -20 {lab=en_s}
C {lab_pin.sym} 510 -20 0 0 {name=p59 sig_type=std_logic lab=en_s}
N 570 -20 600 -20 {lab=VSS}
C {lab_pin.sym} 600 -20 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 550 140 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 570 110 570 90 {lab=stack}
C {lab_pin.sym} 570 90 0 1 {name=p61 sig_type=std_logic lab=stack}
N 570 170 570 190 {lab=VSS}
C {lab_pin.sym} 570 190 0 1 {name=p62 sig_type=std_logic lab=VSS}
N 530 140 510 140 {lab=VLOGIC_OK}
C {lab_pin.sym} 510 140 0 0 {name=p63 sig_type=std_logic lab=VLOGIC_OK}
N 570 140 600 140 {lab=VSS}
C {lab_pin.sym} 600 140 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 950 -200 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 970 -230 970 -250 {lab=VDD}
C {lab_pin.sym} 970 -250 0 1 {name=p65 sig_type=std_logic lab=VDD}
N 970 -170 970 -150 {lab=EN_H}
C {lab_pin.sym} 970 -150 0 1 {name=p66 sig_type=std_logic lab=EN_H}
N 930 -200 910 -200 {lab=ENB_H}
C {lab_pin.sym} 910 -200 0 0 {name=p67 sig_type=std_logic lab=ENB_H}
N 970 -200 1000 -200 {lab=VDD}
C {lab_pin.sym} 1000 -200 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 950 -20 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 970 -50 970 -70 {lab=EN_H}
C {lab_pin.sym} 970 -70 0 1 {name=p69 sig_type=std_logic lab=EN_H}
N 970 10 970 30 {lab=VSS}
C {lab_pin.sym} 970 30 0 1 {name=p70 sig_type=std_logic lab=VSS}
N 930 -20 910 -20 {lab=ENB_H}
C {lab_pin.sym} 910 -20 0 0 {name=p71 sig_type=std_logic lab=ENB_H}
N 970 -20 1000 -20 {lab=VSS}
C {lab_pin.sym} 1000 -20 0 1 {name=p72 sig_type=std_logic lab=VSS}
