v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {shifter.sch     shifter delay and edges at the corner's VLOGIC} -600 -700 0 0 0.5 0.5 {}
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
C {vsource.sym} -450 -300 0 0 {name=vvlogic value="\{vlogic\}" savecurrent=false}
C {lab_pin.sym} -450 -330 0 1 {name=p14 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -450 -270 0 1 {name=p15 sig_type=std_logic lab=0}
C {vsource.sym} -600 300 0 0 {name=ven value="pwl(0 0 100n 0 100.5n \{vlogic\} 1200n \{vlogic\} 1200.5n 0)" savecurrent=false}
C {lab_pin.sym} -600 270 0 1 {name=p16 sig_type=std_logic lab=EN}
C {lab_pin.sym} -600 330 0 1 {name=p17 sig_type=std_logic lab=0}
C {vsource.sym} -450 300 0 0 {name=vpha value="pwl(0 0 300n 0 300.5n \{vlogic\} 660n \{vlogic\} 660.5n 0)" savecurrent=false}
C {lab_pin.sym} -450 270 0 1 {name=p18 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -450 330 0 1 {name=p19 sig_type=std_logic lab=0}
C {vsource.sym} -300 300 0 0 {name=vphb value="pwl(0 0 800n 0 800.5n \{vlogic\} 1160n \{vlogic\} 1160.5n 0)" savecurrent=false}
C {lab_pin.sym} -300 270 0 1 {name=p20 sig_type=std_logic lab=PHB}
C {lab_pin.sym} -300 330 0 1 {name=p21 sig_type=std_logic lab=0}
C {capa.sym} 300 300 0 0 {name=cen_h value=20f m=1}
C {lab_pin.sym} 300 270 0 1 {name=p22 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 300 330 0 1 {name=p23 sig_type=std_logic lab=0}
C {capa.sym} 420 300 0 0 {name=cenb_h value=20f m=1}
C {lab_pin.sym} 420 270 0 1 {name=p24 sig_type=std_logic lab=ENB_H}
C {lab_pin.sym} 420 330 0 1 {name=p25 sig_type=std_logic lab=0}
C {capa.sym} 540 300 0 0 {name=cpha_h value=20f m=1}
C {lab_pin.sym} 540 270 0 1 {name=p26 sig_type=std_logic lab=PHA_H}
C {lab_pin.sym} 540 330 0 1 {name=p27 sig_type=std_logic lab=0}
C {capa.sym} 660 300 0 0 {name=cphb_h value=20f m=1}
C {lab_pin.sym} 660 270 0 1 {name=p28 sig_type=std_logic lab=PHB_H}
C {lab_pin.sym} 660 330 0 1 {name=p29 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value=".control
set wr_singlescale
set wr_vecnames
tran 0.1n 1400n
wrdata shifter.data v(vlogic) v(vdd) v(en) v(pha) v(phb) v(en_h) v(pha_h) v(phb_h) v(xdut.xls_en.n) v(xdut.xls_en.nb) v(xdut.xls_pha.n) v(xdut.xls_pha.nb) v(xdut.xls_phb.n) v(xdut.xls_phb.nb)
rusage all
.endc"}
