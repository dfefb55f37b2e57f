* synthetic standby bench with known end currents
* ============================================================================
* standby.sp     known figures for the stage standby measurement
* ============================================================================

* The supplies deliver a thousand times their standby current until 5 us,
* then settle to idd from VDD and ilogic from VLOGIC, 2.5 uA in all.
.param idd=2u ilogic=0.5u stop=12u
.csparam stop={stop}

vvdd vdd 0 5
vvlogic vlogic 0 1.8
idd vdd 0 pwl(0 {1000*idd} 5u {1000*idd} 6u {idd})
ilogic vlogic 0 pwl(0 {1000*ilogic} 5u {1000*ilogic} 6u {ilogic})

.control
set wr_singlescale
set wr_vecnames
tran 10n $&stop
wrdata standby.data v(vdd) v(vlogic) i(vvdd) i(vvlogic)
rusage all
.endc
.end
