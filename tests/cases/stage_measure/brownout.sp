* synthetic brownout run with known detector delays
* ============================================================================
* brownout.sp     known figures for one stage brownout table
* ============================================================================

* VLOGIC falls at 1 V/us to dip, passing the return (ret) at 2 us, and rises
* back at 1 V/us, passing the release (rel) at 5 us. A dip of 1.8 V holds
* VLOGIC. VLOGIC_OK falls to ok_low trip_delay after 2 us and rises to
* ok_back release_delay after 5 us, each edge centred on its instant and 1 ns
* long. EN rests at en_low from 3 us to 5 us.
*
* Each leg's gates follow a control of their own, which takes a pfet gate
* from VDD to 0 and an nfet gate from 0 to VDD, so a gate is out of its off
* band exactly while its control is above 0.1.
*   leg A  pfet gate on from 1.0 us to 1.1 us, nfet gate on from 1.1 us less
*          overlap_a to 1.2 us, both on for overlap_a (none when negative)
*   leg B  the same at 6.6 us with overlap_b
* VDD rests at sag from 6.51 us to 6.9 us, around leg B's stretch. OUTA rises
* above VDD by over at 4 us and OUTB falls below VSS by under at 4.5 us. VDD
* delivers peak_a at 1.5 us and peak_b at 7.5 us.
.param ret=1.2 rel=1.4 period=1u stop=8u
.param dip=1.17 trip_delay=40n release_delay=60n ok_low=0 ok_back=5 en_low=1.8
.param overlap_a=5n overlap_b=20n sag=5 over=0.4 under=0.5 peak_a=200m peak_b=120m
.csparam ret={ret} rel={rel} period={period} stop={stop}

* supplies and enable
vvdd vdd 0 pwl(0 5 6.5u 5 6.51u {sag} 6.9u {sag} 6.91u 5)
ipeak vdd 0 pwl(0 0 1.5u 0 1.51u {peak_a} 1.55u {peak_a} 1.56u 0 7.5u 0 7.51u {peak_b} 7.55u {peak_b} 7.56u 0)
vvlogic vlogic 0 pwl(0 1.8 {2u-(1.8-ret)*1u} 1.8 {max(2u+(ret-dip)*1u, 2u-(1.8-ret)*1u+1n)} {dip}
+ {min(5u-(rel-dip)*1u, 5u+(1.8-rel)*1u-1n)} {dip} {5u+(1.8-rel)*1u} 1.8)
ven en 0 pwl(0 1.8 3u 1.8 3.01u {en_low} 5u {en_low} 5.01u 1.8)

* tank
iload 0 s1 sin(0 0.1 1Meg)
ls s1 0 100u

* outputs
vouta outa 0 pwl(0 0 4u 0 4.01u {5+over} 4.02u 0)
voutb outb 0 pwl(0 0 4.5u 0 4.51u {-under} 4.52u 0)

* gates and detector output inside the instance
.subckt stage vdd vss
vcpa cpa vss pwl(0 0 999.9n 0 1000.9n 1 1099.1n 1 1100.1n 0)
vcna cna vss pwl(0 0 {1099.9n-overlap_a} 0 {1100.9n-overlap_a} 1 1199.1n 1 1200.1n 0)
vcpb cpb vss pwl(0 0 6599.9n 0 6600.9n 1 6699.1n 1 6700.1n 0)
vcnb cnb vss pwl(0 0 {6699.9n-overlap_b} 0 {6700.9n-overlap_b} 1 6799.1n 1 6800.1n 0)
bgpa gpa vss v = v(vdd, vss) * (1 - v(cpa, vss))
bgna gna vss v = v(vdd, vss) * v(cna, vss)
bgpb gpb vss v = v(vdd, vss) * (1 - v(cpb, vss))
bgnb gnb vss v = v(vdd, vss) * v(cnb, vss)
vok vlogic_ok vss pwl(0 5 {2u+trip_delay-0.5n} 5 {2u+trip_delay+0.5n} {ok_low} {5u+release_delay-0.5n} {ok_low}
+ {5u+release_delay+0.5n} {ok_back})
.ends
xdut vdd 0 stage

.control
set wr_singlescale
set wr_vecnames
tran 5n $&stop
wrdata brownout.data v(vdd) v(vlogic) v(en) i(vvdd) i(ls) v(outa) v(outb) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(xdut.vlogic_ok)
echo "period = $&period" > brownout_params.txt
echo "return = $&ret" >> brownout_params.txt
echo "release = $&rel" >> brownout_params.txt
rusage all
.endc
.end
