* synthetic overlap bench with known dead times and overlaps
* ============================================================================
* overlap.sp     known figures for the stage overlap measurement
* ============================================================================

* Five cases of 200 ns, each preceded by a gap of 100 ns with the marker at
* 0, in which the gates are brought to the next case's starting state. Gate
* edges last 1 ns and are placed so that they cross their off band's edge
* (90% of VDD for a pfet gate, 10% for an nfet gate) at the times named.
*   case 1  A high side off at 160 ns, low side on dA1 later           dA1
*           B low side off at 160 ns, high side on dB1 later           dB1
*   case 2  A low side off at 460 ns, high side on dA2 later           dA2
*           B high side off at 460 ns, low side on dB2 later           dB2
*   case 3  A low side on at 760 ns, high side off ovA later           -ovA
*           B from all-off, both on at 760 and 761 ns, gpb off at 780 -19 ns
*   case 4  A two dead times, d4a1 at 1040 ns and d4a2 at 1100 ns      least
*           B gpb and gnb rise together over 10 ns from 1050 ns        -8 ns
*   case 5  A gna enters its band, neither gate leaves                 none
*           B gpb leaves its band, gnb off throughout                  none
* VDD delivers peak_first in case 2 and peak_second in case 4.
.param vdd=5 dA1=10n dB1=15n dA2=12n dB2=8n ovA=5n d4a1=6n d4a2=9n
.param peak_first=150m peak_second=250m

* supply, marker and phases
vvdd vdd 0 {vdd}
ipeak vdd 0 pwl(0 0 500n 0 501n {peak_first} 505n {peak_first} 506n 0 1150n 0 1151n {peak_second}
+ 1155n {peak_second} 1156n 0)
vmarker marker 0 pwl(0 0 100n 0 100.01n 1 300n 1 300.01n 0 400n 0 400.01n 2 600n 2 600.01n 0 700n 0 700.01n 3
+ 900n 3 900.01n 0 1000n 0 1000.01n 4 1200n 4 1200.01n 0 1300n 0 1300.01n 5 1500n 5 1500.01n 0)
vpha pha 0 pulse(0 1.8 150n 1n 1n 299n 600n)
vphb phb 0 pulse(0 1.8 450n 1n 1n 299n 600n)

* gates inside the instance
.subckt stage vss
vgpa gpa vss pwl(0 0 159.1n 0 160.1n {vdd} {459.9n+dA2} {vdd} {460.9n+dA2} 0 {759.1n+ovA} 0 {760.1n+ovA} {vdd}
+ {1039.9n+d4a1} {vdd} {1040.9n+d4a1} 0 1099.1n 0 1100.1n {vdd})
vgna gna vss pwl(0 0 {159.9n+dA1} 0 {160.9n+dA1} {vdd} 459.1n {vdd} 460.1n 0 759.9n 0 760.9n {vdd} 1039.1n {vdd}
+ 1040.1n 0 {1099.9n+d4a2} 0 {1100.9n+d4a2} {vdd} 1339.1n {vdd} 1340.1n 0)
vgpb gpb vss pwl(0 {vdd} {159.9n+dB1} {vdd} {160.9n+dB1} 0 459.1n 0 460.1n {vdd} 760.9n {vdd} 761.9n 0 779.1n 0
+ 780.1n {vdd} 940n {vdd} 941n 0 1050n 0 1060n {vdd} 1349.9n {vdd} 1350.9n 0)
vgnb gnb vss pwl(0 {vdd} 159.1n {vdd} 160.1n 0 {459.9n+dB2} 0 {460.9n+dB2} {vdd} 640n {vdd} 641n 0 759.9n 0
+ 760.9n {vdd} 920n {vdd} 921n 0 1050n 0 1060n {vdd} 1240n {vdd} 1241n 0)
.ends
xdut 0 stage

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1550n
wrdata overlap.data v(vdd) v(marker) i(vvdd) v(pha) v(phb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb)
rusage all
.endc
.end
