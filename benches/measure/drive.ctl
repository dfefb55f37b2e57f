* ============================================================================
* drive.ctl     efficiency and load power over whole periods
* ============================================================================

* The including deck passes period, first_period, last_period and the load's
* rs_load, ls_load, cs_load and c0_load by .csparam. Its load is c0 across a
* and b and the series branch a, rs, ls, s2, cs, x, with x joined to b. The
* transient must run past the window's end, or the end values are not found.
.control

* window and its last two periods
let t_start = (first_period - 1) * period
let t_stop  = last_period * period
let t_last  = t_stop - period
let t_prev  = t_last - period

* energies
let p_supply = -v(vdd) * i(vdd)
let p_load   = rs_load * i(ls) * i(ls)
let v_cs     = v(s2) - v(x)
let v_c0     = v(a) - v(b)
meas tran e_supply integ p_supply from=$&t_start to=$&t_stop
meas tran e_load   integ p_load   from=$&t_start to=$&t_stop
meas tran e_prev   integ p_load   from=$&t_prev  to=$&t_last
meas tran e_last   integ p_load   from=$&t_last  to=$&t_stop

* stored energy at the window's ends
meas tran il_start  find i(ls) at=$&t_start
meas tran il_stop   find i(ls) at=$&t_stop
meas tran vcs_start find v_cs  at=$&t_start
meas tran vcs_stop  find v_cs  at=$&t_stop
meas tran vc0_start find v_c0  at=$&t_start
meas tran vc0_stop  find v_c0  at=$&t_stop
let e_stored = 0.5 * ls_load * (il_stop * il_stop - il_start * il_start)
let e_stored = e_stored + 0.5 * cs_load * (vcs_stop * vcs_stop - vcs_start * vcs_start)
let e_stored = e_stored + 0.5 * c0_load * (vc0_stop * vc0_stop - vc0_start * vc0_start)

* figures, withheld when the last two periods disagree
if e_last <= 0
  echo "note: efficiency and load power withheld, no load energy in the last period"
else
  let settle_pct = 100 * abs(e_last - e_prev) / e_last
  echo "settle_pct = $&settle_pct"
  if settle_pct > 0.5
    echo "note: efficiency and load power withheld, load energy of the last two periods differs by $&settle_pct %, over 0.5 %"
  else
    let efficiency_pct = 100 * e_load / (e_supply - e_stored)
    let load_power_mw  = 1000 * e_load / (t_stop - t_start)
    echo "efficiency_pct = $&efficiency_pct"
    echo "load_power_mw = $&load_power_mw"
  end
end
.endc
