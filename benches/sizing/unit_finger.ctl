* ============================================================================
* unit_finger.ctl     current sweep and charges of one finger
* ============================================================================

* The including deck has the sweep source vsweep, the source-current probes
* vslow and vsfit, the gate probe vqg and the drain probes vqd and vqdw, each turned so
* that its current is positive, and the source rail on node rail. The step
* timing below is used by the deck's pulse sources.
.param t_step=1n t_edge=1p t_ramp=2n t_stop=120n
.csparam vdd={vdd} top={vdd+1m} t_step={t_step} t_edge={t_edge} t_ramp={t_ramp} t_stop={t_stop}
.control
set wr_vecnames
set wr_singlescale
option numdgt=12

* source current against gate drive
dc vsweep 0 $&top 5m
wrdata sweep.data i(vslow) i(vsfit)

* gate and drain charge
let t_end = t_stop + 10e-9
tran 10p $&t_end 0 50p
let t_drain    = t_step + t_ramp + 2e-9
let gate_swing = abs(v(gc) - v(rail))
let mark       = 0.632 * vdd
meas tran gate_mark_s  when gate_swing=$&mark rise=1
meas tran gate_end_v   find gate_swing at=$&t_stop
meas tran gate_charge  integ i(vqg) from=0 to=$&t_stop
meas tran drain_charge integ i(vqd) from=0 to=$&t_drain
meas tran drain_charge_wide integ i(vqdw) from=0 to=$&t_drain

* tau from the middle of the step's edge
let gate_tau_s = gate_mark_s - t_step - t_edge / 2
echo "gate_tau_s = $&gate_tau_s"
echo "gate_charge_c = $&gate_charge"
echo "drain_charge_c = $&drain_charge"
echo "drain_charge_wide_c = $&drain_charge_wide"
rusage all
.endc
