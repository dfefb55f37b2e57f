v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gating.sch     enable gating: the four switch requests, decoded exclusive} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=EN_H}
C {ipin.sym} -560 -270 0 0 {name=p2 lab=ENB_H}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=PHA_H}
C {ipin.sym} -560 -210 0 0 {name=p4 lab=PHB_H}
C {opin.sym} -560 -180 0 0 {name=p5 lab=REQ_HA}
C {opin.sym} -560 -150 0 0 {name=p6 lab=REQ_LA}
C {opin.sym} -560 -120 0 0 {name=p7 lab=REQ_HB}
C {opin.sym} -560 -90 0 0 {name=p8 lab=REQ_LB}
C {iopin.sym} -560 -60 0 0 {name=p9 lab=VDD}
C {iopin.sym} -560 -30 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -150 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N -180 -180 -180 -200 {lab=VDD}
C {lab_pin.sym} -180 -200 0 1 {name=l11 sig_type=std_logic lab=VDD}
N -180 -120 -180 -100 {lab=pha_b}
C {lab_pin.sym} -180 -100 0 1 {name=l12 sig_type=std_logic lab=pha_b}
N -220 -150 -240 -150 {lab=PHA_H}
C {lab_pin.sym} -240 -150 0 0 {name=l13 sig_type=std_logic lab=PHA_H}
N -180 -150 -150 -150 {lab=VDD}
C {lab_pin.sym} -150 -150 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 70 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N -180 40 -180 20 {lab=pha_b}
C {lab_pin.sym} -180 20 0 1 {name=l15 sig_type=std_logic lab=pha_b}
N -180 100 -180 120 {lab=VSS}
C {lab_pin.sym} -180 120 0 1 {name=l16 sig_type=std_logic lab=VSS}
N -220 70 -240 70 {lab=PHA_H}
C {lab_pin.sym} -240 70 0 0 {name=l17 sig_type=std_logic lab=PHA_H}
N -180 70 -150 70 {lab=VSS}
C {lab_pin.sym} -150 70 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 -150 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 80 -180 80 -200 {lab=VDD}
C {lab_pin.sym} 80 -200 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 80 -120 80 -100 {lab=phb_b}
C {lab_pin.sym} 80 -100 0 1 {name=l20 sig_type=std_logic lab=phb_b}
N 40 -150 20 -150 {lab=PHB_H}
C {lab_pin.sym} 20 -150 0 0 {name=l21 sig_type=std_logic lab=PHB_H}
N 80 -150 110 -150 {lab=VDD}
C {lab_pin.sym} 110 -150 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 70 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 80 40 80 20 {lab=phb_b}
C {lab_pin.sym} 80 20 0 1 {name=l23 sig_type=std_logic lab=phb_b}
N 80 100 80 120 {lab=VSS}
C {lab_pin.sym} 80 120 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 40 70 20 70 {lab=PHB_H}
C {lab_pin.sym} 20 70 0 0 {name=l25 sig_type=std_logic lab=PHB_H}
N 80 70 110 70 {lab=VSS}
C {lab_pin.sym} 110 70 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -150 0 0 {name=MP30 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 340 -180 340 -200 {lab=VDD}
C {lab_pin.sym} 340 -200 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 340 -120 340 -100 {lab=ha_b}
C {lab_pin.sym} 340 -100 0 1 {name=l28 sig_type=std_logic lab=ha_b}
N 300 -150 280 -150 {lab=EN_H}
C {lab_pin.sym} 280 -150 0 0 {name=l29 sig_type=std_logic lab=EN_H}
N 340 -150 370 -150 {lab=VDD}
C {lab_pin.sym} 370 -150 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 70 0 0 {name=MP31 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 340 40 340 20 {lab=VDD}
C {lab_pin.sym} 340 20 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 340 100 340 120 {lab=ha_b}
C {lab_pin.sym} 340 120 0 1 {name=l32 sig_type=std_logic lab=ha_b}
N 300 70 280 70 {lab=PHA_H}
C {lab_pin.sym} 280 70 0 0 {name=l33 sig_type=std_logic lab=PHA_H}
N 340 70 370 70 {lab=VDD}
C {lab_pin.sym} 370 70 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -150 0 0 {name=MP32 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 600 -180 600 -200 {lab=VDD}
C {lab_pin.sym} 600 -200 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 600 -120 600 -100 {lab=ha_b}
C {lab_pin.sym} 600 -100 0 1 {name=l36 sig_type=std_logic lab=ha_b}
N 560 -150 540 -150 {lab=phb_b}
C {lab_pin.sym} 540 -150 0 0 {name=l37 sig_type=std_logic lab=phb_b}
N 600 -150 630 -150 {lab=VDD}
C {lab_pin.sym} 630 -150 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 70 0 0 {name=MN30 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 600 40 600 20 {lab=ha_b}
C {lab_pin.sym} 600 20 0 1 {name=l39 sig_type=std_logic lab=ha_b}
N 600 100 600 120 {lab=s3_0}
C {lab_pin.sym} 600 120 0 1 {name=l40 sig_type=std_logic lab=s3_0}
N 560 70 540 70 {lab=EN_H}
C {lab_pin.sym} 540 70 0 0 {name=l41 sig_type=std_logic lab=EN_H}
N 600 70 630 70 {lab=VSS}
C {lab_pin.sym} 630 70 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -150 0 0 {name=MN31 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 -180 860 -200 {lab=s3_0}
C {lab_pin.sym} 860 -200 0 1 {name=l43 sig_type=std_logic lab=s3_0}
N 860 -120 860 -100 {lab=s3_1}
C {lab_pin.sym} 860 -100 0 1 {name=l44 sig_type=std_logic lab=s3_1}
N 820 -150 800 -150 {lab=PHA_H}
C {lab_pin.sym} 800 -150 0 0 {name=l45 sig_type=std_logic lab=PHA_H}
N 860 -150 890 -150 {lab=VSS}
C {lab_pin.sym} 890 -150 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 70 0 0 {name=MN32 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 860 40 860 20 {lab=s3_1}
C {lab_pin.sym} 860 20 0 1 {name=l47 sig_type=std_logic lab=s3_1}
N 860 100 860 120 {lab=VSS}
C {lab_pin.sym} 860 120 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 820 70 800 70 {lab=phb_b}
C {lab_pin.sym} 800 70 0 0 {name=l49 sig_type=std_logic lab=phb_b}
N 860 70 890 70 {lab=VSS}
C {lab_pin.sym} 890 70 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -150 0 0 {name=MP4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1120 -180 1120 -200 {lab=VDD}
C {lab_pin.sym} 1120 -200 0 1 {name=l51 sig_type=std_logic lab=VDD}
N 1120 -120 1120 -100 {lab=REQ_HA}
C {lab_pin.sym} 1120 -100 0 1 {name=l52 sig_type=std_logic lab=REQ_HA}
N 1080 -150 1060 -150 {lab=ha_b}
C {lab_pin.sym} 1060 -150 0 0 {name=l53 sig_type=std_logic lab=ha_b}
N 1120 -150 1150 -150 {lab=VDD}
C {lab_pin.sym} 1150 -150 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 70 0 0 {name=MN4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1120 40 1120 20 {lab=REQ_HA}
C {lab_pin.sym} 1120 20 0 1 {name=l55 sig_type=std_logic lab=REQ_HA}
N 1120 100 1120 120 {lab=VSS}
C {lab_pin.sym} 1120 120 0 1 {name=l56 sig_type=std_logic lab=VSS}
N 1080 70 1060 70 {lab=ha_b}
C {lab_pin.sym} 1060 70 0 0 {name=l57 sig_type=std_logic lab=ha_b}
N 1120 70 1150 70 {lab=VSS}
C {lab_pin.sym} 1150 70 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 -150 0 0 {name=MP50 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1380 -180 1380 -200 {lab=VDD}
C {lab_pin.sym} 1380 -200 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 1380 -120 1380 -100 {lab=hb_b}
C {lab_pin.sym} 1380 -100 0 1 {name=l60 sig_type=std_logic lab=hb_b}
N 1340 -150 1320 -150 {lab=EN_H}
C {lab_pin.sym} 1320 -150 0 0 {name=l61 sig_type=std_logic lab=EN_H}
N 1380 -150 1410 -150 {lab=VDD}
C {lab_pin.sym} 1410 -150 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 70 0 0 {name=MP51 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1380 40 1380 20 {lab=VDD}
C {lab_pin.sym} 1380 20 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1380 100 1380 120 {lab=hb_b}
C {lab_pin.sym} 1380 120 0 1 {name=l64 sig_type=std_logic lab=hb_b}
N 1340 70 1320 70 {lab=PHB_H}
C {lab_pin.sym} 1320 70 0 0 {name=l65 sig_type=std_logic lab=PHB_H}
N 1380 70 1410 70 {lab=VDD}
C {lab_pin.sym} 1410 70 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1620 -150 0 0 {name=MP52 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1640 -180 1640 -200 {lab=VDD}
C {lab_pin.sym} 1640 -200 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 1640 -120 1640 -100 {lab=hb_b}
C {lab_pin.sym} 1640 -100 0 1 {name=l68 sig_type=std_logic lab=hb_b}
N 1600 -150 1580 -150 {lab=pha_b}
C {lab_pin.sym} 1580 -150 0 0 {name=l69 sig_type=std_logic lab=pha_b}
N 1640 -150 1670 -150 {lab=VDD}
C {lab_pin.sym} 1670 -150 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 70 0 0 {name=MN50 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1640 40 1640 20 {lab=hb_b}
C {lab_pin.sym} 1640 20 0 1 {name=l71 sig_type=std_logic lab=hb_b}
N 1640 100 1640 120 {lab=s5_0}
C {lab_pin.sym} 1640 120 0 1 {name=l72 sig_type=std_logic lab=s5_0}
N 1600 70 1580 70 {lab=EN_H}
C {lab_pin.sym} 1580 70 0 0 {name=l73 sig_type=std_logic lab=EN_H}
N 1640 70 1670 70 {lab=VSS}
C {lab_pin.sym} 1670 70 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 -150 0 0 {name=MN51 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1900 -180 1900 -200 {lab=s5_0}
C {lab_pin.sym} 1900 -200 0 1 {name=l75 sig_type=std_logic lab=s5_0}
N 1900 -120 1900 -100 {lab=s5_1}
C {lab_pin.sym} 1900 -100 0 1 {name=l76 sig_type=std_logic lab=s5_1}
N 1860 -150 1840 -150 {lab=PHB_H}
C {lab_pin.sym} 1840 -150 0 0 {name=l77 sig_type=std_logic lab=PHB_H}
N 1900 -150 1930 -150 {lab=VSS}
C {lab_pin.sym} 1930 -150 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 70 0 0 {name=MN52 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 1900 40 1900 20 {lab=s5_1}
C {lab_pin.sym} 1900 20 0 1 {name=l79 sig_type=std_logic lab=s5_1}
N 1900 100 1900 120 {lab=VSS}
C {lab_pin.sym} 1900 120 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 1860 70 1840 70 {lab=pha_b}
C {lab_pin.sym} 1840 70 0 0 {name=l81 sig_type=std_logic lab=pha_b}
N 1900 70 1930 70 {lab=VSS}
C {lab_pin.sym} 1930 70 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2140 -150 0 0 {name=MP6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2160 -180 2160 -200 {lab=VDD}
C {lab_pin.sym} 2160 -200 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 2160 -120 2160 -100 {lab=REQ_HB}
C {lab_pin.sym} 2160 -100 0 1 {name=l84 sig_type=std_logic lab=REQ_HB}
N 2120 -150 2100 -150 {lab=hb_b}
C {lab_pin.sym} 2100 -150 0 0 {name=l85 sig_type=std_logic lab=hb_b}
N 2160 -150 2190 -150 {lab=VDD}
C {lab_pin.sym} 2190 -150 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 70 0 0 {name=MN6 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2160 40 2160 20 {lab=REQ_HB}
C {lab_pin.sym} 2160 20 0 1 {name=l87 sig_type=std_logic lab=REQ_HB}
N 2160 100 2160 120 {lab=VSS}
C {lab_pin.sym} 2160 120 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 2120 70 2100 70 {lab=hb_b}
C {lab_pin.sym} 2100 70 0 0 {name=l89 sig_type=std_logic lab=hb_b}
N 2160 70 2190 70 {lab=VSS}
C {lab_pin.sym} 2190 70 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -150 0 0 {name=MP7A W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2420 -180 2420 -200 {lab=VDD}
C {lab_pin.sym} 2420 -200 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 2420 -120 2420 -100 {lab=p7}
C {lab_pin.sym} 2420 -100 0 1 {name=l92 sig_type=std_logic lab=p7}
N 2380 -150 2360 -150 {lab=ENB_H}
C {lab_pin.sym} 2360 -150 0 0 {name=l93 sig_type=std_logic lab=ENB_H}
N 2420 -150 2450 -150 {lab=VDD}
C {lab_pin.sym} 2450 -150 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 70 0 0 {name=MN7A W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2420 40 2420 20 {lab=la_b}
C {lab_pin.sym} 2420 20 0 1 {name=l95 sig_type=std_logic lab=la_b}
N 2420 100 2420 120 {lab=VSS}
C {lab_pin.sym} 2420 120 0 1 {name=l96 sig_type=std_logic lab=VSS}
N 2380 70 2360 70 {lab=ENB_H}
C {lab_pin.sym} 2360 70 0 0 {name=l97 sig_type=std_logic lab=ENB_H}
N 2420 70 2450 70 {lab=VSS}
C {lab_pin.sym} 2450 70 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2660 -150 0 0 {name=MP7B W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2680 -180 2680 -200 {lab=p7}
C {lab_pin.sym} 2680 -200 0 1 {name=l99 sig_type=std_logic lab=p7}
N 2680 -120 2680 -100 {lab=la_b}
C {lab_pin.sym} 2680 -100 0 1 {name=l100 sig_type=std_logic lab=la_b}
N 2640 -150 2620 -150 {lab=PHB_H}
C {lab_pin.sym} 2620 -150 0 0 {name=l101 sig_type=std_logic lab=PHB_H}
N 2680 -150 2710 -150 {lab=VDD}
C {lab_pin.sym} 2710 -150 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2660 70 0 0 {name=MN7B W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2680 40 2680 20 {lab=la_b}
C {lab_pin.sym} 2680 20 0 1 {name=l103 sig_type=std_logic lab=la_b}
N 2680 100 2680 120 {lab=n7}
C {lab_pin.sym} 2680 120 0 1 {name=l104 sig_type=std_logic lab=n7}
N 2640 70 2620 70 {lab=PHB_H}
C {lab_pin.sym} 2620 70 0 0 {name=l105 sig_type=std_logic lab=PHB_H}
N 2680 70 2710 70 {lab=VSS}
C {lab_pin.sym} 2710 70 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2920 -150 0 0 {name=MP7C W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 2940 -180 2940 -200 {lab=p7}
C {lab_pin.sym} 2940 -200 0 1 {name=l107 sig_type=std_logic lab=p7}
N 2940 -120 2940 -100 {lab=la_b}
C {lab_pin.sym} 2940 -100 0 1 {name=l108 sig_type=std_logic lab=la_b}
N 2900 -150 2880 -150 {lab=pha_b}
C {lab_pin.sym} 2880 -150 0 0 {name=l109 sig_type=std_logic lab=pha_b}
N 2940 -150 2970 -150 {lab=VDD}
C {lab_pin.sym} 2970 -150 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2920 70 0 0 {name=MN7C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 2940 40 2940 20 {lab=n7}
C {lab_pin.sym} 2940 20 0 1 {name=l111 sig_type=std_logic lab=n7}
N 2940 100 2940 120 {lab=VSS}
C {lab_pin.sym} 2940 120 0 1 {name=l112 sig_type=std_logic lab=VSS}
N 2900 70 2880 70 {lab=pha_b}
C {lab_pin.sym} 2880 70 0 0 {name=l113 sig_type=std_logic lab=pha_b}
N 2940 70 2970 70 {lab=VSS}
C {lab_pin.sym} 2970 70 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3180 -150 0 0 {name=MP8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3200 -180 3200 -200 {lab=VDD}
C {lab_pin.sym} 3200 -200 0 1 {name=l115 sig_type=std_logic lab=VDD}
N 3200 -120 3200 -100 {lab=REQ_LA}
C {lab_pin.sym} 3200 -100 0 1 {name=l116 sig_type=std_logic lab=REQ_LA}
N 3160 -150 3140 -150 {lab=la_b}
C {lab_pin.sym} 3140 -150 0 0 {name=l117 sig_type=std_logic lab=la_b}
N 3200 -150 3230 -150 {lab=VDD}
C {lab_pin.sym} 3230 -150 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3180 70 0 0 {name=MN8 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3200 40 3200 20 {lab=REQ_LA}
C {lab_pin.sym} 3200 20 0 1 {name=l119 sig_type=std_logic lab=REQ_LA}
N 3200 100 3200 120 {lab=VSS}
C {lab_pin.sym} 3200 120 0 1 {name=l120 sig_type=std_logic lab=VSS}
N 3160 70 3140 70 {lab=la_b}
C {lab_pin.sym} 3140 70 0 0 {name=l121 sig_type=std_logic lab=la_b}
N 3200 70 3230 70 {lab=VSS}
C {lab_pin.sym} 3230 70 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3440 -150 0 0 {name=MP9A W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3460 -180 3460 -200 {lab=VDD}
C {lab_pin.sym} 3460 -200 0 1 {name=l123 sig_type=std_logic lab=VDD}
N 3460 -120 3460 -100 {lab=p9}
C {lab_pin.sym} 3460 -100 0 1 {name=l124 sig_type=std_logic lab=p9}
N 3420 -150 3400 -150 {lab=ENB_H}
C {lab_pin.sym} 3400 -150 0 0 {name=l125 sig_type=std_logic lab=ENB_H}
N 3460 -150 3490 -150 {lab=VDD}
C {lab_pin.sym} 3490 -150 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3440 70 0 0 {name=MN9A W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3460 40 3460 20 {lab=lb_b}
C {lab_pin.sym} 3460 20 0 1 {name=l127 sig_type=std_logic lab=lb_b}
N 3460 100 3460 120 {lab=VSS}
C {lab_pin.sym} 3460 120 0 1 {name=l128 sig_type=std_logic lab=VSS}
N 3420 70 3400 70 {lab=ENB_H}
C {lab_pin.sym} 3400 70 0 0 {name=l129 sig_type=std_logic lab=ENB_H}
N 3460 70 3490 70 {lab=VSS}
C {lab_pin.sym} 3490 70 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3700 -150 0 0 {name=MP9B W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3720 -180 3720 -200 {lab=p9}
C {lab_pin.sym} 3720 -200 0 1 {name=l131 sig_type=std_logic lab=p9}
N 3720 -120 3720 -100 {lab=lb_b}
C {lab_pin.sym} 3720 -100 0 1 {name=l132 sig_type=std_logic lab=lb_b}
N 3680 -150 3660 -150 {lab=PHA_H}
C {lab_pin.sym} 3660 -150 0 0 {name=l133 sig_type=std_logic lab=PHA_H}
N 3720 -150 3750 -150 {lab=VDD}
C {lab_pin.sym} 3750 -150 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3700 70 0 0 {name=MN9B W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3720 40 3720 20 {lab=lb_b}
C {lab_pin.sym} 3720 20 0 1 {name=l135 sig_type=std_logic lab=lb_b}
N 3720 100 3720 120 {lab=n9}
C {lab_pin.sym} 3720 120 0 1 {name=l136 sig_type=std_logic lab=n9}
N 3680 70 3660 70 {lab=PHA_H}
C {lab_pin.sym} 3660 70 0 0 {name=l137 sig_type=std_logic lab=PHA_H}
N 3720 70 3750 70 {lab=VSS}
C {lab_pin.sym} 3750 70 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3960 -150 0 0 {name=MP9C W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 3980 -180 3980 -200 {lab=p9}
C {lab_pin.sym} 3980 -200 0 1 {name=l139 sig_type=std_logic lab=p9}
N 3980 -120 3980 -100 {lab=lb_b}
C {lab_pin.sym} 3980 -100 0 1 {name=l140 sig_type=std_logic lab=lb_b}
N 3940 -150 3920 -150 {lab=phb_b}
C {lab_pin.sym} 3920 -150 0 0 {name=l141 sig_type=std_logic lab=phb_b}
N 3980 -150 4010 -150 {lab=VDD}
C {lab_pin.sym} 4010 -150 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3960 70 0 0 {name=MN9C W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 3980 40 3980 20 {lab=n9}
C {lab_pin.sym} 3980 20 0 1 {name=l143 sig_type=std_logic lab=n9}
N 3980 100 3980 120 {lab=VSS}
C {lab_pin.sym} 3980 120 0 1 {name=l144 sig_type=std_logic lab=VSS}
N 3940 70 3920 70 {lab=phb_b}
C {lab_pin.sym} 3920 70 0 0 {name=l145 sig_type=std_logic lab=phb_b}
N 3980 70 4010 70 {lab=VSS}
C {lab_pin.sym} 4010 70 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4220 -150 0 0 {name=MP10 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 4240 -180 4240 -200 {lab=VDD}
C {lab_pin.sym} 4240 -200 0 1 {name=l147 sig_type=std_logic lab=VDD}
N 4240 -120 4240 -100 {lab=REQ_LB}
C {lab_pin.sym} 4240 -100 0 1 {name=l148 sig_type=std_logic lab=REQ_LB}
N 4200 -150 4180 -150 {lab=lb_b}
C {lab_pin.sym} 4180 -150 0 0 {name=l149 sig_type=std_logic lab=lb_b}
N 4240 -150 4270 -150 {lab=VDD}
C {lab_pin.sym} 4270 -150 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4220 70 0 0 {name=MN10 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 4240 40 4240 20 {lab=REQ_LB}
C {lab_pin.sym} 4240 20 0 1 {name=l151 sig_type=std_logic lab=REQ_LB}
N 4240 100 4240 120 {lab=VSS}
C {lab_pin.sym} 4240 120 0 1 {name=l152 sig_type=std_logic lab=VSS}
N 4200 70 4180 70 {lab=lb_b}
C {lab_pin.sym} 4180 70 0 0 {name=l153 sig_type=std_logic lab=lb_b}
N 4240 70 4270 70 {lab=VSS}
C {lab_pin.sym} 4270 70 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {REQ_HA = EN_H . PHA_H . /PHB_H        REQ_LA = ENB_H + PHB_H . /PHA_H} -400 -480 0 0 0.3 0.3 {}
T {REQ_HB = EN_H . PHB_H . /PHA_H        REQ_LB = ENB_H + PHA_H . /PHB_H} -400 -450 0 0 0.3 0.3 {}
T {The high and low request of a leg are never high together; EN low holds both low sides on.} -400 -420 0 0 0.3 0.3 {}
