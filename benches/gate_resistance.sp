* switch gate resistance, small-signal at 10 MHz
* ============================================================================
* gate_resistance.sp     series gate resistance of the switch cells
* ============================================================================

* Each switch is on with drain and source at its supply, and its gate is
* driven with 1 V of AC. The real part of the gate impedance is the series
* resistance of the gate mesh and the fingers' own gate resistance.
vdd vdd 0 {vdd}
vgn gn 0 dc {vdd} ac 1
xn  0 gn 0 0 vdd switch_n
vgp gp 0 dc 0 ac 1
xp  vdd gp vdd vdd switch_p

.ac lin 1 10meg 10meg
.control
run
let zn = -1 / i(vgn)
let zp = -1 / i(vgp)
let rn = real(zn)
let rp = real(zp)
let cn = -1e12 / (2 * 3.141592653589793 * 10e6 * imag(zn))
let cp = -1e12 / (2 * 3.141592653589793 * 10e6 * imag(zp))
echo "switch_n_gate_ohm = $&rn"
echo "switch_p_gate_ohm = $&rp"
echo "switch_n_gate_pf = $&cn"
echo "switch_p_gate_pf = $&cp"
rusage all
.endc
.end
