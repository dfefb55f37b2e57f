* synthetic end of burst with four EN phases and known figures
* ============================================================================
* end_of_burst.sp     known figures for the stage end-of-burst measurement
* ============================================================================

* Four runs of the same circuit, each with its own EN fall, excursions and
* both-on stretch, set with alterparam. The 0.1 A sine through ls peaks at
* 1.25 us, so the tank current at EN's fall is 100, 70.7, 0 and 70.7 mA.
* Before 1.25 us OUTA rises 1.5 V over VDD and leg A is both on for 30 ns,
* and neither counts. After the last EN fall, OUTA rises above VDD by above
* at 1.7 us, leg B is both on for overlap from 1.85 us less overlap (none
* when it is negative), and GNB falls below VSS by below at 2.0 us.
.param period=1u stop=2.7u
.param en_fall_1=1.25u  phase_1=0     above_1=0.6 below_1=0.7 overlap_1=10n
.param en_fall_2=1.375u phase_2=0.125 above_2=0.5 below_2=0.2 overlap_2=5n
.param en_fall_3=1.5u   phase_3=0.25  above_3=0.3 below_3=0.4 overlap_3=-5n
.param en_fall_4=1.625u phase_4=0.375 above_4=0.2 below_4=0.1 overlap_4=3n
.param en_fall=1.25u above=0 below=0 overlap=0
.csparam period={period} stop={stop}
.csparam en_fall_1={en_fall_1} phase_1={phase_1} above_1={above_1} below_1={below_1} overlap_1={overlap_1}
.csparam en_fall_2={en_fall_2} phase_2={phase_2} above_2={above_2} below_2={below_2} overlap_2={overlap_2}
.csparam en_fall_3={en_fall_3} phase_3={phase_3} above_3={above_3} below_3={below_3} overlap_3={overlap_3}
.csparam en_fall_4={en_fall_4} phase_4={phase_4} above_4={above_4} below_4={below_4} overlap_4={overlap_4}

* supply, enable and tank
vvdd vdd 0 5
ven en 0 pwl(0 1.8 {en_fall} 1.8 {en_fall+10n} 0)
iload 0 s1 sin(0 0.1 1Meg)
ls s1 0 100u

* outputs
vouta outa 0 pwl(0 0 0.5u 0 0.51u 6.5 0.52u 0 1.7u 0 1.71u {5+above} 1.72u 0)
voutb outb 0 0

* gates inside the instance, all off but for the both-on stretches
.subckt stage vss
vgpa gpa vss pwl(0 5 299.9n 5 300.9n 0 329.1n 0 330.1n 5)
vgna gna vss pwl(0 0 299.9n 0 300.9n 5 329.1n 5 330.1n 0)
vgpb gpb vss pwl(0 5 1799.9n 5 1800.9n 0 1849.1n 0 1850.1n 5)
vgnb gnb vss pwl(0 0 {1849.9n-overlap} 0 {1850.9n-overlap} 5 1899.1n 5 1900.1n 0 2000n 0 2001n {-below}
+ 2010n {-below} 2011n 0)
.ends
xdut 0 stage

.control
set wr_singlescale
set wr_vecnames
echo "period = $&period" > end_of_burst_params.txt

* run 1
alterparam en_fall = $&en_fall_1
alterparam above = $&above_1
alterparam below = $&below_1
alterparam overlap = $&overlap_1
reset
tran 1n $&stop
wrdata end_of_burst_1.data v(vdd) v(en) i(ls) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
echo "en_fall_1 = $&en_fall_1" >> end_of_burst_params.txt
echo "phase_1 = $&phase_1" >> end_of_burst_params.txt

* run 2
alterparam en_fall = $&en_fall_2
alterparam above = $&above_2
alterparam below = $&below_2
alterparam overlap = $&overlap_2
reset
tran 1n $&stop
wrdata end_of_burst_2.data v(vdd) v(en) i(ls) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
echo "en_fall_2 = $&en_fall_2" >> end_of_burst_params.txt
echo "phase_2 = $&phase_2" >> end_of_burst_params.txt

* run 3
alterparam en_fall = $&en_fall_3
alterparam above = $&above_3
alterparam below = $&below_3
alterparam overlap = $&overlap_3
reset
tran 1n $&stop
wrdata end_of_burst_3.data v(vdd) v(en) i(ls) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
echo "en_fall_3 = $&en_fall_3" >> end_of_burst_params.txt
echo "phase_3 = $&phase_3" >> end_of_burst_params.txt

* run 4
alterparam en_fall = $&en_fall_4
alterparam above = $&above_4
alterparam below = $&below_4
alterparam overlap = $&overlap_4
reset
tran 1n $&stop
wrdata end_of_burst_4.data v(vdd) v(en) i(ls) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
echo "en_fall_4 = $&en_fall_4" >> end_of_burst_params.txt
echo "phase_4 = $&phase_4" >> end_of_burst_params.txt
rusage all
.endc
.end
