v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bridge.sch     full-bridge class-DE output stage} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=EN}
C {ipin.sym} -560 -270 0 0 {name=p2 lab=PHA}
C {ipin.sym} -560 -240 0 0 {name=p3 lab=PHB}
C {iopin.sym} -560 -210 0 0 {name=p4 lab=OUTA}
C {iopin.sym} -560 -180 0 0 {name=p5 lab=OUTB}
C {iopin.sym} -560 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 -120 0 0 {name=p7 lab=VLOGIC}
C {iopin.sym} -560 -90 0 0 {name=p8 lab=VSS}
C {interface/interface.sym} -200 0 0 0 {name=xif}
C {lab_pin.sym} -320 -40 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} -320 -20 0 0 {name=l10 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -320 0 0 0 {name=l11 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -80 -40 0 1 {name=l12 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} -80 -20 0 1 {name=l13 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} -80 0 0 1 {name=l14 sig_type=std_logic lab=PHA_H}
C {lab_pin.sym} -80 20 0 1 {name=l15 sig_type=std_logic lab=PHB_H}
C {lab_pin.sym} -80 40 0 1 {name=l16 sig_type=std_logic lab=VLOGIC_OK}
C {lab_pin.sym} -280 -80 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -80 0 0 {name=l18 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -280 80 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {gating/gating.sym} 200 0 0 0 {name=xgate}
C {lab_pin.sym} 80 -60 0 0 {name=l20 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 80 -40 0 0 {name=l21 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 80 -20 0 0 {name=l100 sig_type=std_logic lab=VLOGIC_OK}
C {lab_pin.sym} 80 0 0 0 {name=l22 sig_type=std_logic lab=PHA_H}
C {lab_pin.sym} 80 20 0 0 {name=l23 sig_type=std_logic lab=PHB_H}
C {lab_pin.sym} 80 40 0 0 {name=l103 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 80 60 0 0 {name=l104 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 320 -60 0 1 {name=l24 sig_type=std_logic lab=REQ_HA}
C {lab_pin.sym} 320 -40 0 1 {name=l25 sig_type=std_logic lab=REQ_LA}
C {lab_pin.sym} 320 -20 0 1 {name=l26 sig_type=std_logic lab=REQ_HB}
C {lab_pin.sym} 320 0 0 1 {name=l27 sig_type=std_logic lab=REQ_LB}
C {lab_pin.sym} 320 20 0 1 {name=l101 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 320 40 0 1 {name=l102 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 120 -100 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 100 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {interlock/interlock.sym} 600 -250 0 0 {name=xila}
C {lab_pin.sym} 480 -290 0 0 {name=l30 sig_type=std_logic lab=REQ_HA}
C {lab_pin.sym} 480 -270 0 0 {name=l31 sig_type=std_logic lab=REQ_LA}
C {lab_pin.sym} 480 -250 0 0 {name=l32 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 480 -230 0 0 {name=l33 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 720 -290 0 1 {name=l34 sig_type=std_logic lab=ON_HA}
C {lab_pin.sym} 720 -270 0 1 {name=l35 sig_type=std_logic lab=ON_LA}
C {lab_pin.sym} 520 -330 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -170 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {driver_p/driver_p.sym} 1000 -330 0 0 {name=xdpa}
C {lab_pin.sym} 880 -350 0 0 {name=l38 sig_type=std_logic lab=ON_HA}
C {lab_pin.sym} 1120 -350 0 1 {name=l39 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 920 -390 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -270 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {driver_n/driver_n.sym} 1000 -170 0 0 {name=xdna}
C {lab_pin.sym} 880 -190 0 0 {name=l42 sig_type=std_logic lab=ON_LA}
C {lab_pin.sym} 1120 -190 0 1 {name=l43 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 920 -230 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -110 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {switches/switch_p.sym} 1400 -330 0 0 {name=xpa}
C {lab_pin.sym} 1280 -350 0 0 {name=l46 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 1520 -350 0 1 {name=l47 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1520 -330 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -390 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {switches/switch_n.sym} 1400 -170 0 0 {name=xna}
C {lab_pin.sym} 1280 -190 0 0 {name=l50 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 1520 -190 0 1 {name=l51 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1520 -170 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -110 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -230 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {interlock/interlock.sym} 600 250 0 0 {name=xilb}
C {lab_pin.sym} 480 210 0 0 {name=l55 sig_type=std_logic lab=REQ_HB}
C {lab_pin.sym} 480 230 0 0 {name=l56 sig_type=std_logic lab=REQ_LB}
C {lab_pin.sym} 480 250 0 0 {name=l57 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 480 270 0 0 {name=l58 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 720 210 0 1 {name=l59 sig_type=std_logic lab=ON_HB}
C {lab_pin.sym} 720 230 0 1 {name=l60 sig_type=std_logic lab=ON_LB}
C {lab_pin.sym} 520 170 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 330 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {driver_p/driver_p.sym} 1000 170 0 0 {name=xdpb}
C {lab_pin.sym} 880 150 0 0 {name=l63 sig_type=std_logic lab=ON_HB}
C {lab_pin.sym} 1120 150 0 1 {name=l64 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 920 110 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 230 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {driver_n/driver_n.sym} 1000 330 0 0 {name=xdnb}
C {lab_pin.sym} 880 310 0 0 {name=l67 sig_type=std_logic lab=ON_LB}
C {lab_pin.sym} 1120 310 0 1 {name=l68 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 920 270 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 390 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {switches/switch_p.sym} 1400 170 0 0 {name=xpb}
C {lab_pin.sym} 1280 150 0 0 {name=l71 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1520 150 0 1 {name=l72 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1520 170 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 110 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {switches/switch_n.sym} 1400 330 0 0 {name=xnb}
C {lab_pin.sym} 1280 310 0 0 {name=l75 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1520 310 0 1 {name=l76 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1520 330 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 390 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 270 0 0 {name=l79 sig_type=std_logic lab=VDD}
T {PHA high: high side A (xpa) and low side B (xnb) on. PHB high: xpb and xna on.} -400 -480 0 0 0.3 0.3 {}
T {EN low: both low sides on, both outputs at VSS, once a running pulse ends. The switch cells' netlists come from their layout generator.} -400 -450 0 0 0.3 0.3 {}
