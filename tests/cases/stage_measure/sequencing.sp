* synthetic supply sequence with known both-on stretches
* ============================================================================
* sequencing.sp     known figures for one stage sequencing table
* ============================================================================

* VDD rests at plateau from 200 ns to 800 ns and at 5 V from 900 ns. Each
* leg's gates follow one control (ca, cb) from 0 to 1, which takes a pfet
* gate from VDD to 0 and an nfet gate from 0 to VDD, so both gates of the leg
* are out of their off bands exactly while the control is above 0.1.
*   leg A both on for plateau_on from 400 ns, when plateau_amp is 1
*   leg B both on for high_on from 1200 ns, when high_amp is 1
* The outputs peak at outa_peak and outb_peak once VDD is up, after a 3 V
* step at 60 ns that VDD is too low to count. VDD delivers peak at 1.7 us.
* EN is low throughout unless en_high sets it high until en_low_at.
.param plateau=0.8 plateau_on=50n plateau_amp=0 high_on=20n high_amp=0
.param outa_peak=0.2 outb_peak=0.1 peak=50m en_high=0 en_low_at=1n

* supplies and inputs
vvdd vdd 0 pwl(0 0 100n 0 200n {plateau} 800n {plateau} 900n 5 2000n 5)
ipeak vdd 0 pwl(0 0 1700n 0 1701n {peak} 1705n {peak} 1706n 0)
vvlogic vlogic 0 1.8
ven en 0 pwl(0 {en_high} {en_low_at} {en_high} {en_low_at+1n} 0)

* outputs
vouta outa 0 pwl(0 0 50n 0 60n 3 70n 0 1500n 0 1510n {outa_peak} 1520n 0)
voutb outb 0 pwl(0 0 1600n 0 1610n {outb_peak} 1620n 0)

* gates inside the instance
.subckt stage vdd vss
vca ca vss pwl(0 0 399.9n 0 400.9n {plateau_amp} {399.1n+plateau_on} {plateau_amp} {400.1n+plateau_on} 0)
vcb cb vss pwl(0 0 1199.9n 0 1200.9n {high_amp} {1199.1n+high_on} {high_amp} {1200.1n+high_on} 0)
bgpa gpa vss v = v(vdd, vss) * (1 - v(ca, vss))
bgna gna vss v = v(vdd, vss) * v(ca, vss)
bgpb gpb vss v = v(vdd, vss) * (1 - v(cb, vss))
bgnb gnb vss v = v(vdd, vss) * v(cb, vss)
.ends
xdut vdd 0 stage

.control
set wr_singlescale
set wr_vecnames
tran 1n 2u
wrdata seq.data v(vdd) v(vlogic) v(en) i(vvdd) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
rusage all
.endc
.end
