v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {standby.sch     supply current with EN, PHA and PHB low} -600 -700 0 0 0.5 0.5 {}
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
C {vsource.sym} -300 300 0 0 {name=ven value="0" savecurrent=false}
C {lab_pin.sym} -300 270 0 1 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} -300 330 0 1 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} -150 300 0 0 {name=vpha value="0" savecurrent=false}
C {lab_pin.sym} -150 270 0 1 {name=l15 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -150 330 0 1 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 0 300 0 0 {name=vphb value="0" savecurrent=false}
C {lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value="* The stage is idle, so the gating's burst state is set low for the operating
* point, as it comes up while VDD rises.
.ic v(xdut.run)=0 v(xdut.arm)=0
.control
set wr_singlescale
set wr_vecnames
tran 100n 10.2u
wrdata standby.data v(vdd) v(vlogic) i(vvdd) i(vvlogic)
rusage all
.endc"}
