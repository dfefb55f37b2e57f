* stand-in bridge on transducer A from rest, periods 51 to 58
* ============================================================================
* from_rest.sp     stand-in drive deck started from rest
* ============================================================================

.param first_period=51 last_period=58
.csparam first_period={first_period} last_period={last_period}
.include benches/standin/bridge.inc
vrest x b 0

.save v(a) v(b) v(s2) v(x) v(vdd) i(vdd) i(ls)
.tran 0.5n 60u 0 2n

.control
run
.endc
.include benches/measure/drive.ctl
.control
rusage all
.endc
.end
