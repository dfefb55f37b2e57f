* stand-in bridge held in the EN-low state for 10 us
* ============================================================================
* standby.sp     stand-in for the standby deck's cost
* ============================================================================

* high sides off, low sides on, load at rest
vdd vdd 0 {vdd}
vgpa gpa 0 {vdd}
vgpb gpb 0 {vdd}
vgna gna 0 {vdd}
vgnb gnb 0 {vdd}
xpa a gpa vdd vdd switch_p
xpb b gpb vdd vdd switch_p
xna a gna 0 0 vdd switch_n
xnb b gnb 0 0 vdd switch_n
c0 a b 664p
rs a s1 42.1
ls s1 s2 164.3u
cs s2 b 154p

.save v(a) v(b) i(vdd)
.tran 10n 10u

.control
run
meas tran supply_current avg i(vdd) from=9u to=10u
let supply_current_ua = -1e6 * supply_current
echo "supply_current_ua = $&supply_current_ua"
rusage all
.endc
.end
