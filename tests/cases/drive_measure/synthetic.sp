* synthetic drive window with known energies
* ============================================================================
* synthetic.sp     sources of known power for the drive measurement
* ============================================================================

* Hand values at the defaults, over periods 5 to 8 of 1 us:
*   supply  5 V into 100 ohm, 0.25 W, 1.00 uJ
*   load    0.1 A peak through rs_load = 40 ohm, 0.2 W, 0.80 uJ
*   stored  ls 0.02 uJ, cs 0.05 uJ, c0 0.03 uJ, 0.10 uJ in all
*   efficiency 0.80 / (1.00 - 0.10) = 88.89 %
.param supply_r=100 decay=0 ramp=0.02
.param period=1u first_period=5 last_period=8
.csparam period={period} first_period={first_period} last_period={last_period}
.csparam rs_load=40 ls_load=100u cs_load=1n c0_load=1n

* supply
vdd vdd 0 5
rsupply vdd 0 {supply_r}

* series current: a sine, and a step of ramp amperes in the last 10 ns
iload 0 s1 sin(0 0.1 1Meg 0 {decay})
istep 0 s1 pwl(0 0 7.99u 0 8u {ramp})
ls s1 0 100u

* capacitor voltages, from 0 V to 10 V and from 2 V to 8 V over the window
vcs s2 x pwl(0 0 4u 0 8u 10)
vx x 0 0
vc0 a b pwl(0 2 4u 2 8u 8)
vb b 0 0

.tran 1n 8u 0 1n
.control
run
.endc
.include benches/measure/drive.ctl
.control
rusage all
.endc
.end
