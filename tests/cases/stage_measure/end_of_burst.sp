* synthetic end of burst with known excursions and tank current
* ============================================================================
* end_of_burst.sp     known figures for the stage end-of-burst measurement
* ============================================================================

* EN starts to fall at 1.25 us, where the 0.1 A sine through ls peaks.
* Before it, OUTA rises 1.5 V over VDD and leg A is both on for 30 ns, and
* neither counts. After it, OUTA rises above VDD by above at 1.5 us, GNB
* falls below VSS by below at 1.8 us, and leg B is both on for burst_on from
* 1.6 us.
.param en_fall=1.25u period=1u stop=2.5u above=0.6 below=0.7 burst_on=10n
.csparam en_fall={en_fall} period={period} stop={stop}

* supply, enable and tank
vvdd vdd 0 5
ven en 0 pwl(0 1.8 1.25u 1.8 1.26u 0)
iload 0 s1 sin(0 0.1 1Meg)
ls s1 0 100u

* outputs
vouta outa 0 pwl(0 0 0.5u 0 0.51u 6.5 0.52u 0 1.5u 0 1.51u {5+above} 1.52u 0)
voutb outb 0 0

* gates inside the instance, all off but for the both-on stretches
.subckt stage vss
vgpa gpa vss pwl(0 5 299.9n 5 300.9n 0 329.1n 0 330.1n 5)
vgna gna vss pwl(0 0 299.9n 0 300.9n 5 329.1n 5 330.1n 0)
vgpb gpb vss pwl(0 5 1599.9n 5 1600.9n 0 {1599.1n+burst_on} 0 {1600.1n+burst_on} 5)
vgnb gnb vss pwl(0 0 1599.9n 0 1600.9n 5 {1599.1n+burst_on} 5 {1600.1n+burst_on} 0 1800n 0 1801n {-below}
+ 1810n {-below} 1811n 0)
.ends
xdut 0 stage

.control
set wr_singlescale
set wr_vecnames
tran 0.5n $&stop
wrdata end_of_burst.data v(vdd) v(en) i(ls) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
echo "en_fall = $&en_fall" > end_of_burst_params.txt
echo "period = $&period" >> end_of_burst_params.txt
rusage all
.endc
.end
