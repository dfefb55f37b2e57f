* synthetic drive bench with known energies, edges and turn-on voltages
* ============================================================================
* drive.sp     known figures for the stage drive measurement
* ============================================================================

* Hand values at the defaults, over periods 2 to 4 of 1 us:
*   supply   5 V into 50 ohm and 1.8 V into 3.24 kohm, 501 mW, 1.503 uJ
*   load     0.1 A sine and 0.02 A offset through rs_load = 40 ohm, 216 mW, 0.648 uJ
*   stored   ls 0.02 uJ, cs 0.05 uJ, c0 0.03 uJ, 0.10 uJ in all
*   efficiency 0.648 / (1.503 - 0.10) = 46.19 %
* Every gate, shifter output and shifter latch-node edge is a straight ramp,
* so its 10-90% time is 0.8 of the ramp. Latch node n of each shifter moves
* with its output and nb the other way. The outputs hold a known V_DS while
* each gate turns on.
.param period=1u on_time=350n first_period=2 last_period=4 stop=4.1u
.param rs_load=40 ls_load=100u cs_load=1n c0_load=4n shift=12n
.param supply_r=50 decay=0 il_from=0 il_to=0.02
.param cs_from=0 cs_to=10 a_start=3 b_start=2 a_stop=4.5 b_stop=0.5
.param vds_pa=0.5 vds_na=0.6 vds_pb=0.7 vds_nb=0.8
.param gpa_start=95n gpa_rise=20n gpa_fall=10n gna_rise=5n gna_fall=15n
.param gpb_rise=7.5n gpb_fall=12.5n gnb_rise=25n gnb_fall=10n
.param pha_rise=2.5n pha_fall=5n phb_rise=5n phb_fall=2.5n
.param en_rise=7.5n en_fall=3.75n
.param lpha_n_rise=5n lpha_n_fall=2.5n lpha_nb_rise=3.75n lpha_nb_fall=6.25n
.param lphb_n_rise=7.5n lphb_n_fall=5n lphb_nb_rise=2.5n lphb_nb_fall=10n
.param len_n_rise=2.5n len_n_fall=5n len_nb_rise=3.75n len_nb_fall=6.25n
.csparam period={period} on_time={on_time} first_period={first_period} last_period={last_period}
.csparam rs_load={rs_load} ls_load={ls_load} cs_load={cs_load} c0_load={c0_load} shift={shift} stop={stop}

* supplies
vvdd vdd 0 5
rsupply vdd 0 {supply_r}
vvlogic vlogic 0 1.8
rlogic vlogic 0 3.24k

* phase and enable inputs
vpha pha 0 pulse(0 1.8 {90n-shift} 1n 1n 499n 1u)
vphb phb 0 pulse(0 1.8 {590n-shift} 1n 1n 499n 1u)
ven en 0 pwl(0 0 100n 0 101n 1.8 500n 1.8 501n 0)

* series current, with the offset stepped in during the window's first period
iload 0 s1 sin(0 0.1 1Meg 0 {decay})
ioffset 0 s1 pwl(0 {il_from} 1u {il_from} 1.01u {il_to})
ls s1 0 100u

* capacitor voltages at the window's ends
vcs s2 x pwl(0 {cs_from} 1u {cs_from} 4u {cs_to})
vx x 0 0
voutb outb 0 pwl(0 {b_start} 2.9u {b_start} 3u {b_stop} 3.05u {vds_nb} 3.13u {vds_nb} 3.14u 0 3.5u 0
+ 3.55u {5-vds_pb} 3.66u {5-vds_pb} 3.67u 5 3.97u 5 4u {b_stop})
vouta outa 0 pwl(0 {a_start} 2.9u {a_start} 3u {a_stop} 3.05u {5-vds_pa} 3.13u {5-vds_pa} 3.14u 5 3.5u 5
+ 3.55u {vds_na} 3.66u {vds_na} 3.67u 0 3.97u 0 4u {a_stop})

* latch nodes of the three level shifters, inside the interface instance
.subckt latch_pha vss
vn n vss pulse(0 5 90n {lpha_n_rise} {lpha_n_fall} {500n-lpha_n_rise} 1u)
vnb nb vss pulse(5 0 90n {lpha_nb_fall} {lpha_nb_rise} {500n-lpha_nb_fall} 1u)
.ends
.subckt latch_phb vss
vn n vss pulse(0 5 590n {lphb_n_rise} {lphb_n_fall} {500n-lphb_n_rise} 1u)
vnb nb vss pulse(5 0 590n {lphb_nb_fall} {lphb_nb_rise} {500n-lphb_nb_fall} 1u)
.ends
.subckt latch_en vss
vn n vss pwl(0 0 200n 0 {200n+len_n_rise} 5 600n 5 {600n+len_n_fall} 0)
vnb nb vss pwl(0 5 200n 5 {200n+len_nb_fall} 0 600n 0 {600n+len_nb_rise} 5)
.ends
.subckt iface vss
xls_pha vss latch_pha
xls_phb vss latch_phb
xls_en vss latch_en
.ends

* gates and shifter outputs inside the instance
.subckt stage vss
xif vss iface
vgpa gpa vss pulse(5 0 {gpa_start} {gpa_fall} {gpa_rise} {355n-gpa_fall} 1u)
vgna gna vss pulse(0 5 600n {gna_rise} {gna_fall} {350n-gna_rise} 1u)
vgpb gpb vss pulse(5 0 595n {gpb_fall} {gpb_rise} {355n-gpb_fall} 1u)
vgnb gnb vss pulse(0 5 100n {gnb_rise} {gnb_fall} {350n-gnb_rise} 1u)
vpha_h pha_h vss pulse(0 5 90n {pha_rise} {pha_fall} {500n-pha_rise} 1u)
vphb_h phb_h vss pulse(0 5 590n {phb_rise} {phb_fall} {500n-phb_rise} 1u)
ven_h en_h vss pwl(0 0 200n 0 {200n+en_rise} 5 600n 5 {600n+en_fall} 0)
.ends
xdut 0 stage

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1u
wrdata drive_pre.data v(vdd) v(en) v(xdut.en_h) v(xdut.xif.xls_en.n) v(xdut.xif.xls_en.nb)
tran 1n $&stop
wrdata drive.data v(vdd) v(vlogic) i(vvdd) i(vvlogic) v(pha) v(phb) v(outa) v(outb) v(s2) v(x) i(ls) v(xdut.gpa) v(xdut.gna) v(xdut.gpb) v(xdut.gnb) v(xdut.pha_h) v(xdut.phb_h) v(xdut.xif.xls_pha.n) v(xdut.xif.xls_pha.nb) v(xdut.xif.xls_phb.n) v(xdut.xif.xls_phb.nb)
echo "period = $&period" > drive_params.txt
echo "on_time = $&on_time" >> drive_params.txt
echo "first_period = $&first_period" >> drive_params.txt
echo "last_period = $&last_period" >> drive_params.txt
echo "rs_load = $&rs_load" >> drive_params.txt
echo "ls_load = $&ls_load" >> drive_params.txt
echo "cs_load = $&cs_load" >> drive_params.txt
echo "c0_load = $&c0_load" >> drive_params.txt
echo "shift = $&shift" >> drive_params.txt
rusage all
.endc
.end
