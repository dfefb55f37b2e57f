* synthetic shifter bench with known delays and edges
* ============================================================================
* shifter.sp     known figures for the interface shifter measurement
* ============================================================================

* The inputs follow benches/interface/shifter.sch, with their half-VLOGIC
* crossings at 100.25 ns and 1200.25 ns (EN), 300.25 ns and 660.25 ns (PHA),
* 800.25 ns and 1160.25 ns (PHB). Each output edge is a straight ramp centred
* at the input crossing plus its delay, so its 10-90% edge is 0.8 of the ramp.
*   EN   rise 3.0 ns, edge 4.0 ns    fall 2.0 ns, edge 2.0 ns
*   PHA  rise 1.5 ns, edge 2.4 ns    fall 2.5 ns, edge 3.2 ns
*   PHB  rise 2.0 ns, edge 1.6 ns    fall 4.0 ns, edge 4.8 ns
* Latch node n of each shifter moves with its input and nb the other way, each
* a straight ramp that starts 1 ns after the input crossing:
*   EN   on its rise: n 4.0 ns, nb 6.0 ns    on its fall: n 2.0 ns, nb 3.0 ns
*   PHA  on its rise: n 3.0 ns, nb 2.0 ns    on its fall: n 4.0 ns, nb 5.0 ns
*   PHB  on its rise: n 2.0 ns, nb 4.0 ns    on its fall: n 6.0 ns, nb 3.0 ns
.param vdd=5 vlogic=1.8
.param en_rise=3n en_rise_ramp=5n en_fall=2n en_fall_ramp=2.5n
.param pha_rise=1.5n pha_rise_ramp=3n pha_fall=2.5n pha_fall_ramp=4n
.param phb_rise=2n phb_rise_ramp=2n phb_fall=4n phb_fall_ramp=6n

* latch-node ramps: n on the input's rise and fall, nb on the input's rise and fall
.param len_n_up=5n len_n_down=2.5n len_nb_down=7.5n len_nb_up=3.75n
.param lpha_n_up=3.75n lpha_n_down=5n lpha_nb_down=2.5n lpha_nb_up=6.25n
.param lphb_n_up=2.5n lphb_n_down=7.5n lphb_nb_down=5n lphb_nb_up=3.75n

* limit cases, all harmless at these values; a latch swing under half of VDD
* never flips
.param en_top=1 en_floor=0 en_end=0 glitch=0 ring=0 lphb_nb_swing=1

* supplies and inputs
vvdd vdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
ven en 0 pwl(0 0 100n 0 100.5n {vlogic} 1200n {vlogic} 1200.5n {en_end*vlogic})
vpha pha 0 pwl(0 0 300n 0 300.5n {vlogic} 660n {vlogic} 660.5n 0)
vphb phb 0 pwl(0 0 800n 0 800.5n {vlogic} 1160n {vlogic} 1160.5n 0)

* outputs
ven_h en_h 0 pwl(0 0 {100.25n+en_rise-en_rise_ramp/2} 0 {100.25n+en_rise+en_rise_ramp/2} {en_top*vdd}
+ {1200.25n+en_fall-en_fall_ramp/2} {en_top*vdd} {1200.25n+en_fall+en_fall_ramp/2} {en_floor*vdd})
vpha_h pha_h pha_ring pwl(0 0 {300.25n+pha_rise-pha_rise_ramp/2} 0 {300.25n+pha_rise+pha_rise_ramp/2} {vdd}
+ {660.25n+pha_fall-pha_fall_ramp/2} {vdd} {660.25n+pha_fall+pha_fall_ramp/2} 0)
vphb_h phb_h phb_glitch pwl(0 0 {800.25n+phb_rise-phb_rise_ramp/2} 0 {800.25n+phb_rise+phb_rise_ramp/2} {vdd}
+ {1160.25n+phb_fall-phb_fall_ramp/2} {vdd} {1160.25n+phb_fall+phb_fall_ramp/2} 0)

* PHA_H bumps to 20% and dips to 80% of VDD before and after each edge, which
* crosses 10% or 90% once more but never 50%
vpha_ring pha_ring 0 pwl(0 0 200n 0 201n {ring*vdd/5} 202n 0 400n 0 401n {-ring*vdd/5} 402n 0
+ 600n 0 601n {-ring*vdd/5} 602n 0 800n 0 801n {ring*vdd/5} 802n 0)

* a full-swing pulse of 0.5 ns on PHB_H before its own edge, which starts at 801.25 ns
vphb_glitch phb_glitch 0 pwl(0 0 800.4n 0 800.5n {glitch*vdd} 800.9n {glitch*vdd} 801n 0)

* latch nodes inside the instance, named as the interface names them
.subckt latch_en vss
vn n vss pwl(0 0 101.25n 0 {101.25n+len_n_up} {vdd} 1201.25n {vdd} {1201.25n+len_n_down} 0)
vnb nb vss pwl(0 {vdd} 101.25n {vdd} {101.25n+len_nb_down} 0 1201.25n 0 {1201.25n+len_nb_up} {vdd})
.ends
.subckt latch_pha vss
vn n vss pwl(0 0 301.25n 0 {301.25n+lpha_n_up} {vdd} 661.25n {vdd} {661.25n+lpha_n_down} 0)
vnb nb vss pwl(0 {vdd} 301.25n {vdd} {301.25n+lpha_nb_down} 0 661.25n 0 {661.25n+lpha_nb_up} {vdd})
.ends
.subckt latch_phb vss
vn n vss pwl(0 0 801.25n 0 {801.25n+lphb_n_up} {vdd} 1161.25n {vdd} {1161.25n+lphb_n_down} 0)
vnb nb vss pwl(0 {vdd} 801.25n {vdd} {801.25n+lphb_nb_down} {vdd*(1-lphb_nb_swing)} 1161.25n {vdd*(1-lphb_nb_swing)}
+ {1161.25n+lphb_nb_up} {vdd})
.ends
.subckt shifters vss
xls_en vss latch_en
xls_pha vss latch_pha
xls_phb vss latch_phb
.ends
xdut 0 shifters

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1400n
wrdata shifter.data v(vlogic) v(vdd) v(en) v(pha) v(phb) v(en_h) v(pha_h) v(phb_h) v(xdut.xls_en.n) v(xdut.xls_en.nb) v(xdut.xls_pha.n) v(xdut.xls_pha.nb) v(xdut.xls_phb.n) v(xdut.xls_phb.nb)
rusage all
.endc
.end
