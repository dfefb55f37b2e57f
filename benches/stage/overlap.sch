v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {overlap.sch     dead time of both legs under five command cases, outputs unloaded} -600 -700 0 0 0.5 0.5 {}
C {bridge/bridge.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} -120 -20 0 0 {name=l2 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 120 -40 0 1 {name=l4 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 120 -20 0 1 {name=l5 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -80 -80 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -80 0 0 {name=l7 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -80 80 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} -600 -300 0 0 {name=vvdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 -270 0 1 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} -450 -300 0 0 {name=vvlogic value="\{vlogic\}" savecurrent=false}
C {lab_pin.sym} -450 -330 0 1 {name=l11 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -450 -270 0 1 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} -300 300 0 0 {name=ven value="\{vlogic\}" savecurrent=false}
C {lab_pin.sym} -300 270 0 1 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} -300 330 0 1 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} -150 300 0 0 {name=vpha value="pwl(0 0 50n 0 51n \{vlogic\} 200n \{vlogic\} 201n 0 450n 0 451n \{vlogic\} 600n \{vlogic\} 601n 0 850n 0 851n \{vlogic\} 1000n \{vlogic\} 1001n 0 1250n 0 1251n \{vlogic\} 1400n \{vlogic\} 1401n 0 1650n 0 1651n \{vlogic\} 1800n \{vlogic\} 1801n 0)" savecurrent=false}
C {lab_pin.sym} -150 270 0 1 {name=l15 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -150 330 0 1 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 0 300 0 0 {name=vphb value="pwl(0 0 200n 0 201n \{vlogic\} 350n \{vlogic\} 351n 0 590n 0 591n \{vlogic\} 750n \{vlogic\} 751n 0 850n 0 851n \{vlogic\} 1000n \{vlogic\} 1001n 0 1253n 0 1254n \{vlogic\} 1400n \{vlogic\} 1401n 0 1652n 0 1653n \{vlogic\} 1657n \{vlogic\} 1658n 0)" savecurrent=false}
C {lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 150 300 0 0 {name=vmarker value="pwl(0 0 20n 0 20.01n 1 390n 1 390.01n 0 420n 0 420.01n 2 790n 2 790.01n 0 820n 0 820.01n 3 1190n 3 1190.01n 0 1220n 0 1220.01n 4 1590n 4 1590.01n 0 1620n 0 1620.01n 5 1990n 5 1990.01n 0)" savecurrent=false}
C {lab_pin.sym} 150 270 0 1 {name=l19 sig_type=std_logic lab=marker}
C {lab_pin.sym} 150 330 0 1 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value="* The cases start from the all-off state of a running burst, so the gating's
* burst state is set for the operating point.
.ic v(xdut.run)=\{vdd\} v(xdut.arm)=\{vdd\}
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 2000n
wrdata overlap.data v(vdd) v(marker) i(vvdd) v(pha) v(phb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
rusage all
.endc"}
T {Cases (marker): 1 complements at 200 ns; 2 PHB rises 10 ns before PHA falls; 3 PHA and PHB rise together;} -600 -640 0 0 0.3 0.3 {}
T {4 PHB rises 3 ns after PHA; 5 a 5 ns PHB glitch 2 ns after PHA rises. OUTA and OUTB carry no load.} -600 -610 0 0 0.3 0.3 {}
