* switch on-resistance at 0.1 V across the ports
* ============================================================================
* path_resistance.sp     on-resistance of switch_n and switch_p at DC
* ============================================================================

* The runner supplies the models, the corner and the switch netlists, so the
* same deck measures the schematic, the full rc and the merged netlists.

* supply
vdd vdd 0 {vdd}

* low side, fully on
vgn gn 0 {vdd}
vdn dn 0 0.1
xn  dn gn 0 0 vdd switch_n

* high side, fully on
vgp gp 0 0
vdp dp 0 {vdd-0.1}
xp  dp gp vdd vdd switch_p

.control
op
let rn = 0.1 / (-i(vdn))
let rp = 0.1 / i(vdp)
echo "switch_n_ron_ohm = $&rn"
echo "switch_p_ron_ohm = $&rp"
rusage all
.endc
.end
