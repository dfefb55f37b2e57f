* synthetic ramp bench with known release, return and overwrite voltages
* ============================================================================
* ramp.sp     known figures for the interface ramp measurement
* ============================================================================

* VLOGIC and the marker follow benches/interface/ramp.sch. Every output edge
* lasts 10 ns and is centred on the instant at which VLOGIC has the value
* named below, so the half-VDD crossing reads that value.
*   return 1.12 V, releases 1.20 V and 1.25 V, hysteresis 80 mV
*   overwrites EN 0.90 V, PHA 0.95 V, PHB 1.00 V on the first ramp
*              EN 0.85 V, PHA 0.92 V, PHB 1.02 V on the second ramp
*   departure 0.30 V (EN_H bump at 700 us, ENB_H dip of 0.20 V at 800 us)
*   bias 0.2 uA from VDD and 0.1 uA from VLOGIC, 0.3 uA in all
.param vdd=5 vlogic=1.8
.param return_v=1.12 release_first=1.20 release_second=1.25
.param en_first=0.90 pha_first=0.95 phb_first=1.00
.param en_second=0.85 pha_second=0.92 phb_second=1.02
.param en_bump=0.30 en_bump_at=700u enb_dip=0.20
.param ivdd=0.2u ivlogic=0.1u

* limit cases, all harmless at these values
.param ok_floor=0 ok_top=1 en_stale=1 phb_top=1 pha_back=0 chatter=0
.param stray=0 stray_length=1.1u bias_code=7

* instants on the fall and on the two rising ramps
.param t_return={505u-return_v/vlogic*500u}
.param t_release_first={520u+release_first/vlogic*500u}
.param t_release_second={1045u+release_second/vlogic*500u}
.param t_en_first={520u+en_first/vlogic*500u} t_en_second={1045u+en_second/vlogic*500u}
.param t_pha_first={520u+pha_first/vlogic*500u} t_pha_second={1045u+pha_second/vlogic*500u}
.param t_phb_first={520u+phb_first/vlogic*500u} t_phb_second={1045u+phb_second/vlogic*500u}

* supplies and marker
vvdd vdd 0 {vdd}
vvlogic vlogic 0 pwl(0 {vlogic} 5u {vlogic} 505u 0 520u 0 1020u {vlogic} 1030u {vlogic} 1035u 0 1045u 0 1545u {vlogic}
+ 1565u {vlogic})
vmarker marker stray pwl(0 0 5u 0 5.01u 1 505u 1 505.01u 2 520u 2 520.01u 3 1020u 3 1020.01u 4 1030u 4 1030.01u 5 1045u 5
+ 1045.01u 6 1545u 6 1545.01u 0 1555u 0 1555.01u {bias_code} 1565u {bias_code})
vstray stray 0 pwl(0 0 1548u 0 1548.01u {stray} {1548.01u+stray_length} {stray} {1548.02u+stray_length} 0)

* static currents, ten times larger outside the bias window
ivdd vdd 0 pwl(0 2u 1550u 2u 1550.01u {ivdd})
ivlogic vlogic 0 pwl(0 1u 1550u 1u 1550.01u {ivlogic})

* VLOGIC_OK, with a second crossing on the fall (1.15 V to 1.13 V) and on the first rise (1.15 V to 1.17 V)
vok vlogic_ok ok_chatter pwl(0 {vdd} {t_return-5n} {vdd} {t_return+5n} {ok_floor*vdd} 510u {ok_floor*vdd} 510.01u 0
+ {t_release_first-5n} 0 {t_release_first+5n} {ok_top*vdd} 1025u {ok_top*vdd} 1025.01u {vdd} 1033u {vdd} 1033.01u 0
+ {t_release_second-5n} 0 {t_release_second+5n} {vdd})
vok_chatter ok_chatter 0 pwl(0 0 {505u-1.15/vlogic*500u-5n} 0 {505u-1.15/vlogic*500u+5n} {-chatter*vdd}
+ {505u-1.13/vlogic*500u-5n} {-chatter*vdd} {505u-1.13/vlogic*500u+5n} 0
+ {520u+1.15/vlogic*500u-5n} 0 {520u+1.15/vlogic*500u+5n} {chatter*vdd}
+ {520u+1.17/vlogic*500u-5n} {chatter*vdd} {520u+1.17/vlogic*500u+5n} 0)

* EN_H and ENB_H, forced low from the return to the second release
ven_h en_main 0 pwl(0 {vdd} {t_return-5n} {vdd} {t_return+5n} 0 {t_release_second-5n} 0 {t_release_second+5n} {vdd})
vbump en_h en_main pwl(0 0 {en_bump_at-0.1u} 0 {en_bump_at} {en_bump} {en_bump_at+0.1u} 0)
venb_h enb_main 0 pwl(0 0 {t_return-5n} 0 {t_return+5n} {vdd} {t_release_second-5n} {vdd} {t_release_second+5n} 0)
vdip enb_h enb_main pwl(0 0 799.9u 0 800u {-enb_dip} 800.1u 0)

* shifter outputs, stale at the start of each rising ramp, and PHA back high from 1.5 V on the first
vpha_h pha_h pha_back pwl(0 {vdd} {t_pha_first-5n} {vdd} {t_pha_first+5n} 0 {t_pha_second-5n} 0 {t_pha_second+5n} {vdd})
vpha_back pha_back 0 pwl(0 0 {520u+1.5/vlogic*500u-5n} 0 {520u+1.5/vlogic*500u+5n} {pha_back*vdd} 1025u {pha_back*vdd}
+ 1025.01u 0)
vphb_h phb_h 0 pwl(0 0 {t_phb_first-5n} 0 {t_phb_first+5n} {phb_top*vdd} 1025u {phb_top*vdd} 1025.01u {vdd}
+ {t_phb_second-5n} {vdd} {t_phb_second+5n} 0)

* EN shifter inside the instance, as v(xdut.en_s), with a second crossing from 0.80 V to 0.85 V
.subckt shifter vss
ven_s en_s en_chatter pwl(0 {en_stale*vdd} {t_en_first-5n} {en_stale*vdd} {t_en_first+5n} 0 {t_en_second-5n} 0
+ {t_en_second+5n} {vdd})
ven_chatter en_chatter vss pwl(0 0 {520u+0.80/vlogic*500u-5n} 0 {520u+0.80/vlogic*500u+5n} {-chatter*vdd}
+ {520u+0.85/vlogic*500u-5n} {-chatter*vdd} {520u+0.85/vlogic*500u+5n} 0)
.ends
xdut 0 shifter

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 1565u
wrdata ramp.data v(marker) v(vlogic) v(vdd) v(vlogic_ok) v(en_h) v(enb_h) v(pha_h) v(phb_h) v(xdut.en_s) i(vvdd) i(vvlogic)
rusage all
.endc
.end
