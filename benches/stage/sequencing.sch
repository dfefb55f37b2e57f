v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sequencing.sch     supply sequences on the whole stage, outputs unloaded} -600 -700 0 0 0.5 0.5 {}
C {bridge/bridge.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} -120 -20 0 0 {name=l2 sig_type=std_logic lab=PHA}
C {lab_pin.sym} -120 0 0 0 {name=l3 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 120 -40 0 1 {name=l4 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 120 -20 0 1 {name=l5 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} -80 -80 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -60 -80 0 0 {name=l7 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -80 80 0 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} -600 -300 0 0 {name=vvdd value="pwl(0 \{vdd*held\} 1u \{vdd*held\} \{1u+vdd_rise\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -600 -270 0 1 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} -450 -300 0 0 {name=vvlogic value="pwl(0 \{vlogic\} 5u \{vlogic\} 15u \{vlogic*(1-drop)\} 20u \{vlogic*(1-drop)\} 120u \{vlogic\})" savecurrent=false}
C {lab_pin.sym} -450 -330 0 1 {name=l11 sig_type=std_logic lab=VLOGIC}
C {lab_pin.sym} -450 -270 0 1 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} -300 300 0 0 {name=ven_logic value="pwl(0 \{latch+run\} 17u \{latch+run\} 17.01u \{run\})" savecurrent=false}
C {lab_pin.sym} -300 270 0 1 {name=l13 sig_type=std_logic lab=en_logic}
C {lab_pin.sym} -300 330 0 1 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} -150 300 0 0 {name=vpha_logic value="pwl(0 \{latch\} 17u \{latch\} 17.01u 0)" savecurrent=false}
C {lab_pin.sym} -150 270 0 1 {name=l15 sig_type=std_logic lab=pha_latch}
C {lab_pin.sym} -150 330 0 1 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} 0 300 0 0 {name=vpha_run value="pulse(0 \{run\} 0 1n 1n \{on_time-1n\} \{period\})" savecurrent=false}
C {lab_pin.sym} 0 270 0 1 {name=l17 sig_type=std_logic lab=pha_run}
C {lab_pin.sym} 0 330 0 1 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 150 300 0 0 {name=vphb_run value="pulse(0 \{run\} \{period/2\} 1n 1n \{on_time-1n\} \{period\})" savecurrent=false}
C {lab_pin.sym} 150 270 0 1 {name=l19 sig_type=std_logic lab=phb_run}
C {lab_pin.sym} 150 330 0 1 {name=l20 sig_type=std_logic lab=0}
C {bsource.sym} 300 500 0 0 {name=ben VAR=V FUNC="v(VLOGIC)*v(en_logic)" m=1}
C {lab_pin.sym} 300 470 0 1 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 300 530 0 1 {name=l22 sig_type=std_logic lab=0}
C {bsource.sym} 450 500 0 0 {name=bpha VAR=V FUNC="v(VLOGIC)*(v(pha_latch)+v(pha_run))" m=1}
C {lab_pin.sym} 450 470 0 1 {name=l23 sig_type=std_logic lab=PHA}
C {lab_pin.sym} 450 530 0 1 {name=l24 sig_type=std_logic lab=0}
C {bsource.sym} 600 500 0 0 {name=bphb VAR=V FUNC="v(VLOGIC)*v(phb_run)" m=1}
C {lab_pin.sym} 600 470 0 1 {name=l25 sig_type=std_logic lab=PHB}
C {lab_pin.sym} 600 530 0 1 {name=l26 sig_type=std_logic lab=0}
C {code_shown.sym} 300 -400 0 0 {name=control only_toplevel=false value="* the operating point of transducer A gives the phases' period and on-time
.include $ROOT/build/benches/point_a.inc
.param period=\{1/f0\} on_time=\{duty/f0\}
* mode 1: VLOGIC falls in 10 us under EN and PHA high, the inputs go low, VLOGIC ramps back over 100 us
* mode 2: VDD ramps in 1 ms with EN low; mode 3: in 10 us with EN low; mode 4: in 10 us with the phases running
.param mode=1
.param held=\{mode < 1.5\} drop=\{mode < 1.5\} latch=\{mode < 1.5\} run=\{mode > 3.5\}
.param vdd_rise=\{mode < 2.5 ? 1m : 10u\}
* The VLOGIC run starts with the stage running, so the gating's burst state is
* set for its operating point. The VDD ramps start from 0 V.
.ic v(xdut.run)=\{vdd*held\} v(xdut.arm)=\{vdd*held\}
.control
set wr_singlescale
set wr_vecnames
* a step of at most 5 ns, or the handover to the forced state falls inside one step
tran 5n 125u 0 5n
wrdata seq_vlogic.data v(vdd) v(vlogic) v(en) i(vvdd) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
alterparam mode = 2
reset
tran 0.5u 1010u
wrdata seq_vdd_slow.data v(vdd) v(vlogic) v(en) i(vvdd) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
alterparam mode = 3
reset
tran 1n 13u
wrdata seq_vdd_fast.data v(vdd) v(vlogic) v(en) i(vvdd) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
alterparam mode = 4
reset
tran 0.5n 13u
wrdata seq_vdd_run.data v(vdd) v(vlogic) v(en) i(vvdd) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
rusage all
.endc"}
