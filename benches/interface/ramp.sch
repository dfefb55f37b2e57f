v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ramp.sch     VLOGIC ramps over stale shifter states} -600 -700 0 0 0.5 0.5 {}
C {interface/interface.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=p1 sig_type=std_logic lab=EN}
C {lab_pin.sym} -120 -20 0 0 {name=p2 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -120 0 0 0 {name=p3 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 120 -40 0 1 {name=p4 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 120 -20 0 1 {name=p5 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 120 0 0 1 {name=p6 sig_type=std_logic lab=PHA_H}
C {lab_pin.sym} 120 20 0 1 {name=p7 sig_type=std_logic lab=PHB_H}
C {lab_pin.sym} 120 40 0 1 {name=p8 sig_type=std_logic lab=VLOGIC_OK}
C {lab_pin.sym} -80 -80 0 1 {name=p9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -80 0 1 {name=p10 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -80 80 0 1 {name=p11 sig_type=std_logic lab=0}
C {vsource.sym} -600 -300 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -330 0 1 {name=p12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 -270 0 1 {name=p13 sig_type=std_logic lab=0}
C {vsource.sym} -450 -300 0 0 {name=vvlogic value="pwl(0 \{vlogic\} 5u \{vlogic\} 505u 0 520u 0 1020u \{vlogic\} 1030u \{vlogic\} 1035u 0 1045u 0 1545u \{vlogic\} 1565u \{vlogic\})" savecurrent=false}
C {lab_pin.sym} -450 -330 0 1 {name=p14 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -450 -270 0 1 {name=p15 sig_type=std_logic lab=0}
C {vsource.sym} -300 -300 0 0 {name=vmarker value="pwl(0 0 5u 0 5.01u 1 505u 1 505.01u 2 520u 2 520.01u 3 1020u 3 1020.01u 4 1030u 4 1030.01u 5 1045u 5 1045.01u 6 1545u 6 1545.01u 0 1555u 0 1555.01u 7 1565u 7)" savecurrent=false}
C {lab_pin.sym} -300 -330 0 1 {name=p16 sig_type=std_logic lab=marker}
C {lab_pin.sym} -300 -270 0 1 {name=p17 sig_type=std_logic lab=0}
C {vsource.sym} -600 300 0 0 {name=ven value="pwl(0 1 510u 1 510.01u 0 1040u 0 1040.01u 1)" savecurrent=false}
C {lab_pin.sym} -600 270 0 1 {name=p18 sig_type=std_logic lab=en_logic}
C {lab_pin.sym} -600 330 0 1 {name=p19 sig_type=std_logic lab=0}
C {vsource.sym} -450 300 0 0 {name=vpha value="pwl(0 1 510u 1 510.01u 0 1040u 0 1040.01u 1)" savecurrent=false}
C {lab_pin.sym} -450 270 0 1 {name=p20 sig_type=std_logic lab=pha_logic}
C {lab_pin.sym} -450 330 0 1 {name=p21 sig_type=std_logic lab=0}
C {vsource.sym} -300 300 0 0 {name=vphb value="pwl(0 0 510u 0 510.01u 1 1040u 1 1040.01u 0)" savecurrent=false}
C {lab_pin.sym} -300 270 0 1 {name=p22 sig_type=std_logic lab=phb_logic}
C {lab_pin.sym} -300 330 0 1 {name=p23 sig_type=std_logic lab=0}
C {bsource.sym} -600 550 0 0 {name=ben VAR=V FUNC="v(VLOGIC)*v(en_logic)" m=1}
C {lab_pin.sym} -600 520 0 1 {name=p24 sig_type=std_logic lab=EN}
C {lab_pin.sym} -600 580 0 1 {name=p25 sig_type=std_logic lab=0}
C {bsource.sym} -450 550 0 0 {name=bpha VAR=V FUNC="v(VLOGIC)*v(pha_logic)" m=1}
C {lab_pin.sym} -450 520 0 1 {name=p26 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -450 580 0 1 {name=p27 sig_type=std_logic lab=0}
C {bsource.sym} -300 550 0 0 {name=bphb VAR=V FUNC="v(VLOGIC)*v(phb_logic)" m=1}
C {lab_pin.sym} -300 520 0 1 {name=p28 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -300 580 0 1 {name=p29 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=".control
set wr_singlescale
set wr_vecnames
tran 0.5u 1565u
wrdata ramp.data v(marker) v(vlogic) v(vdd) v(vlogic_ok) v(en_h) v(enb_h) v(pha_h) v(phb_h) v(xdut.en_s) i(vvdd) i(vvlogic)
rusage all
.endc"}
