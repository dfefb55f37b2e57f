v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interlock.sch     break-before-make interlock of one leg} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=REQ_H}
C {ipin.sym} -560 -270 0 0 {name=p2 lab=REQ_L}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=GP}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=GN}
C {opin.sym} -560 -180 0 0 {name=p5 lab=ON_H}
C {opin.sym} -560 -150 0 0 {name=p6 lab=ON_L}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -560 -90 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -150 0 0 {name=MP1 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 -180 -180 -200 {lab=VDD}
C {lab_pin.sym} -180 -200 0 1 {name=l9 sig_type=std_logic lab=VDD}
N -180 -120 -180 -100 {lab=n_off}
C {lab_pin.sym} -180 -100 0 1 {name=l10 sig_type=std_logic lab=n_off}
N -220 -150 -240 -150 {lab=GN}
C {lab_pin.sym} -240 -150 0 0 {name=l11 sig_type=std_logic lab=GN}
N -180 -150 -150 -150 {lab=VDD}
C {lab_pin.sym} -150 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 70 0 0 {name=MN1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -180 40 -180 20 {lab=n_off}
C {lab_pin.sym} -180 20 0 1 {name=l13 sig_type=std_logic lab=n_off}
N -180 100 -180 120 {lab=VSS}
C {lab_pin.sym} -180 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
N -220 70 -240 70 {lab=GN}
C {lab_pin.sym} -240 70 0 0 {name=l15 sig_type=std_logic lab=GN}
N -180 70 -150 70 {lab=VSS}
C {lab_pin.sym} -150 70 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -150 0 0 {name=MP2 W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 80 -180 80 -200 {lab=VDD}
C {lab_pin.sym} 80 -200 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 80 -120 80 -100 {lab=p_on}
C {lab_pin.sym} 80 -100 0 1 {name=l18 sig_type=std_logic lab=p_on}
N 40 -150 20 -150 {lab=GP}
C {lab_pin.sym} 20 -150 0 0 {name=l19 sig_type=std_logic lab=GP}
N 80 -150 110 -150 {lab=VDD}
C {lab_pin.sym} 110 -150 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 70 0 0 {name=MN2 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 80 40 80 20 {lab=p_on}
C {lab_pin.sym} 80 20 0 1 {name=l21 sig_type=std_logic lab=p_on}
N 80 100 80 120 {lab=VSS}
C {lab_pin.sym} 80 120 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 40 70 20 70 {lab=GP}
C {lab_pin.sym} 20 70 0 0 {name=l23 sig_type=std_logic lab=GP}
N 80 70 110 70 {lab=VSS}
C {lab_pin.sym} 110 70 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -150 0 0 {name=MP3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 340 -180 340 -200 {lab=VDD}
C {lab_pin.sym} 340 -200 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 340 -120 340 -100 {lab=p_off}
C {lab_pin.sym} 340 -100 0 1 {name=l26 sig_type=std_logic lab=p_off}
N 300 -150 280 -150 {lab=p_on}
C {lab_pin.sym} 280 -150 0 0 {name=l27 sig_type=std_logic lab=p_on}
N 340 -150 370 -150 {lab=VDD}
C {lab_pin.sym} 370 -150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 70 0 0 {name=MN3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 340 40 340 20 {lab=p_off}
C {lab_pin.sym} 340 20 0 1 {name=l29 sig_type=std_logic lab=p_off}
N 340 100 340 120 {lab=VSS}
C {lab_pin.sym} 340 120 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 300 70 280 70 {lab=p_on}
C {lab_pin.sym} 280 70 0 0 {name=l31 sig_type=std_logic lab=p_on}
N 340 70 370 70 {lab=VSS}
C {lab_pin.sym} 370 70 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -150 0 0 {name=MP40 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 -180 600 -200 {lab=VDD}
C {lab_pin.sym} 600 -200 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 600 -120 600 -100 {lab=gh_b}
C {lab_pin.sym} 600 -100 0 1 {name=l34 sig_type=std_logic lab=gh_b}
N 560 -150 540 -150 {lab=REQ_H}
C {lab_pin.sym} 540 -150 0 0 {name=l35 sig_type=std_logic lab=REQ_H}
N 600 -150 630 -150 {lab=VDD}
C {lab_pin.sym} 630 -150 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 70 0 0 {name=MP41 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 40 600 20 {lab=VDD}
C {lab_pin.sym} 600 20 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 600 100 600 120 {lab=gh_b}
C {lab_pin.sym} 600 120 0 1 {name=l38 sig_type=std_logic lab=gh_b}
N 560 70 540 70 {lab=n_off}
C {lab_pin.sym} 540 70 0 0 {name=l39 sig_type=std_logic lab=n_off}
N 600 70 630 70 {lab=VDD}
C {lab_pin.sym} 630 70 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -150 0 0 {name=MN40 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 -180 860 -200 {lab=gh_b}
C {lab_pin.sym} 860 -200 0 1 {name=l41 sig_type=std_logic lab=gh_b}
N 860 -120 860 -100 {lab=s4_0}
C {lab_pin.sym} 860 -100 0 1 {name=l42 sig_type=std_logic lab=s4_0}
N 820 -150 800 -150 {lab=REQ_H}
C {lab_pin.sym} 800 -150 0 0 {name=l43 sig_type=std_logic lab=REQ_H}
N 860 -150 890 -150 {lab=VSS}
C {lab_pin.sym} 890 -150 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 70 0 0 {name=MN41 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 40 860 20 {lab=s4_0}
C {lab_pin.sym} 860 20 0 1 {name=l45 sig_type=std_logic lab=s4_0}
N 860 100 860 120 {lab=VSS}
C {lab_pin.sym} 860 120 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 820 70 800 70 {lab=n_off}
C {lab_pin.sym} 800 70 0 0 {name=l47 sig_type=std_logic lab=n_off}
N 860 70 890 70 {lab=VSS}
C {lab_pin.sym} 890 70 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -150 0 0 {name=MP5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1120 -180 1120 -200 {lab=VDD}
C {lab_pin.sym} 1120 -200 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1120 -120 1120 -100 {lab=grant_h}
C {lab_pin.sym} 1120 -100 0 1 {name=l50 sig_type=std_logic lab=grant_h}
N 1080 -150 1060 -150 {lab=gh_b}
C {lab_pin.sym} 1060 -150 0 0 {name=l51 sig_type=std_logic lab=gh_b}
N 1120 -150 1150 -150 {lab=VDD}
C {lab_pin.sym} 1150 -150 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 70 0 0 {name=MN5 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1120 40 1120 20 {lab=grant_h}
C {lab_pin.sym} 1120 20 0 1 {name=l53 sig_type=std_logic lab=grant_h}
N 1120 100 1120 120 {lab=VSS}
C {lab_pin.sym} 1120 120 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 1080 70 1060 70 {lab=gh_b}
C {lab_pin.sym} 1060 70 0 0 {name=l55 sig_type=std_logic lab=gh_b}
N 1120 70 1150 70 {lab=VSS}
C {lab_pin.sym} 1150 70 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 -150 0 0 {name=MP60 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1380 -180 1380 -200 {lab=VDD}
C {lab_pin.sym} 1380 -200 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 1380 -120 1380 -100 {lab=gl_b}
C {lab_pin.sym} 1380 -100 0 1 {name=l58 sig_type=std_logic lab=gl_b}
N 1340 -150 1320 -150 {lab=REQ_L}
C {lab_pin.sym} 1320 -150 0 0 {name=l59 sig_type=std_logic lab=REQ_L}
N 1380 -150 1410 -150 {lab=VDD}
C {lab_pin.sym} 1410 -150 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 70 0 0 {name=MP61 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1380 40 1380 20 {lab=VDD}
C {lab_pin.sym} 1380 20 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 1380 100 1380 120 {lab=gl_b}
C {lab_pin.sym} 1380 120 0 1 {name=l62 sig_type=std_logic lab=gl_b}
N 1340 70 1320 70 {lab=p_off}
C {lab_pin.sym} 1320 70 0 0 {name=l63 sig_type=std_logic lab=p_off}
N 1380 70 1410 70 {lab=VDD}
C {lab_pin.sym} 1410 70 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -150 0 0 {name=MN60 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1640 -180 1640 -200 {lab=gl_b}
C {lab_pin.sym} 1640 -200 0 1 {name=l65 sig_type=std_logic lab=gl_b}
N 1640 -120 1640 -100 {lab=s6_0}
C {lab_pin.sym} 1640 -100 0 1 {name=l66 sig_type=std_logic lab=s6_0}
N 1600 -150 1580 -150 {lab=REQ_L}
C {lab_pin.sym} 1580 -150 0 0 {name=l67 sig_type=std_logic lab=REQ_L}
N 1640 -150 1670 -150 {lab=VSS}
C {lab_pin.sym} 1670 -150 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 70 0 0 {name=MN61 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1640 40 1640 20 {lab=s6_0}
C {lab_pin.sym} 1640 20 0 1 {name=l69 sig_type=std_logic lab=s6_0}
N 1640 100 1640 120 {lab=VSS}
C {lab_pin.sym} 1640 120 0 1 {name=l70 sig_type=std_logic lab=VSS}
N 1600 70 1580 70 {lab=p_off}
C {lab_pin.sym} 1580 70 0 0 {name=l71 sig_type=std_logic lab=p_off}
N 1640 70 1670 70 {lab=VSS}
C {lab_pin.sym} 1670 70 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 -150 0 0 {name=MP7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1900 -180 1900 -200 {lab=VDD}
C {lab_pin.sym} 1900 -200 0 1 {name=l73 sig_type=std_logic lab=VDD}
N 1900 -120 1900 -100 {lab=grant_l}
C {lab_pin.sym} 1900 -100 0 1 {name=l74 sig_type=std_logic lab=grant_l}
N 1860 -150 1840 -150 {lab=gl_b}
C {lab_pin.sym} 1840 -150 0 0 {name=l75 sig_type=std_logic lab=gl_b}
N 1900 -150 1930 -150 {lab=VDD}
C {lab_pin.sym} 1930 -150 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 70 0 0 {name=MN7 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1900 40 1900 20 {lab=grant_l}
C {lab_pin.sym} 1900 20 0 1 {name=l77 sig_type=std_logic lab=grant_l}
N 1900 100 1900 120 {lab=VSS}
C {lab_pin.sym} 1900 120 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 1860 70 1840 70 {lab=gl_b}
C {lab_pin.sym} 1840 70 0 0 {name=l79 sig_type=std_logic lab=gl_b}
N 1900 70 1930 70 {lab=VSS}
C {lab_pin.sym} 1930 70 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {delay_cell/delay_cell.sym} 2340 -150 0 0 {name=xdh}
C {lab_pin.sym} 2220 -170 0 0 {name=l81 sig_type=std_logic lab=grant_h}
C {lab_pin.sym} 2460 -170 0 1 {name=l82 sig_type=std_logic lab=ON_H}
C {lab_pin.sym} 2260 -210 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -90 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {delay_cell/delay_cell.sym} 2340 150 0 0 {name=xdl}
C {lab_pin.sym} 2220 130 0 0 {name=l85 sig_type=std_logic lab=grant_l}
C {lab_pin.sym} 2460 130 0 1 {name=l86 sig_type=std_logic lab=ON_L}
C {lab_pin.sym} 2260 90 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 210 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {ON_H waits for GN to be sensed off (MN1 wide, MP1 long), ON_L for GP (MP2 wide, MN2 long),} -400 -480 0 0 0.3 0.3 {}
T {and each grant passes a delay cell that delays its rising edge and swallows short glitches.} -400 -450 0 0 0.3 0.3 {}
