* drive bench of transducer A, the stage's supply split into five groups
* ============================================================================
* drive_parts.sp     drive bench with the stage fed by supply group
* ============================================================================

* The cells come from build/spice/bridge.spice and the two switch netlists,
* which gainbridge.stage_parts passes to the runner. The instances below
* repeat the bridge subckt's, with VDD split into one source per group.

* ---------------------------------------------------------------- stage by supply

xif   EN PHA PHB EN_H ENB_H PHA_H PHB_H VLOGIC_OK VDD_IF VLOGIC 0   interface
xgate EN_H ENB_H VLOGIC_OK PHA_H PHB_H OUTA OUTB REQ_HA REQ_LA REQ_HB REQ_LB RUN ARM VDD_CTL 0 gating
xila  REQ_HA REQ_LA GPA GNA ON_HA ON_LA VDD_CTL 0                   interlock
xilb  REQ_HB REQ_LB GPB GNB ON_HB ON_LB VDD_CTL 0                   interlock
xdpa  ON_HA GPA VDD_DRV 0                                           driver_p
xdna  ON_LA GNA VDD_DRV 0                                           driver_n
xdpb  ON_HB GPB VDD_DRV 0                                           driver_p
xdnb  ON_LB GNB VDD_DRV 0                                           driver_n
xpa   OUTA GPA VDD_SW VDD_SW                                        switch_p
xna   OUTA GNA 0 0 VDD_SW                                           switch_n
xpb   OUTB GPB VDD_SW VDD_SW                                        switch_p
xnb   OUTB GNB 0 0 VDD_SW                                           switch_n

* ---------------------------------------------------------------- supplies

vvdd_sw  VDD_SW  0 {vdd}
vvdd_drv VDD_DRV 0 {vdd}
vvdd_ctl VDD_CTL 0 {vdd}
vvdd_if  VDD_IF  0 {vdd}
vvlogic  VLOGIC  0 {vlogic}

* ---------------------------------------------------------------- sources and load of the drive bench

ven      EN 0 pwl(0 {vlogic*(1-pre)} 20n {vlogic*(1-pre)} 21n {vlogic} 250n {vlogic} 251n {vlogic*(1-pre)})
vpha_run PHA pha_pre pulse({vlogic*(1-pre)} 0 {on_time-shift} {tr} {tr} {period-on_time-tr} {period})
vpha_pre pha_pre 0 pwl(0 0 100n 0 101n {vlogic*pre} 200n {vlogic*pre} 201n 0)
vphb     PHB 0 pulse(0 {vlogic*(1-pre)} {period/2-shift} {tr} {tr} {on_time-tr} {period})
c0       a OUTB {c0_load} m=1
rs       a s1 {rs_load} m=1
ls       s1 s2 {ls_load} m=1
cs       s2 x {cs_load} m=1
vtie     OUTB b 0

.include $ROOT/build/benches/point_a.inc
.include $ROOT/benches/preload.inc
.param period={1/f0} on_time={duty/f0} tr=1n

* the load stays off OUTA in the first run, as in the drive bench
sload    OUTA a load_on 0 load_switch
vload_on load_on 0 {1-pre}
.model load_switch sw vt=0.5 vh=0.2 ron=1m roff=1e9

.param pre=1 shift=0 first_period=5 last_period=8

* the second run starts mid-burst, with the gating's burst state set for it
.ic v(run)={vdd*(1-pre)} v(arm)={vdd*(1-pre)}
.csparam period={period} on_time={on_time} first_period={first_period} last_period={last_period}
.csparam rs_load={rs_load} ls_load={ls_load} cs_load={cs_load} c0_load={c0_load} vdd_v={vdd}
.csparam vlogic_v={vlogic}

* ---------------------------------------------------------------- runs

.control
set wr_singlescale
set wr_vecnames
* Ten digits are written, as signoff writes the drive bench's tables, so both efficiencies read alike.
set numdgt=10

* turn-off delay from PHA falling to GPA rising, as in the drive bench
tran 0.1n 300n
let half_logic = vlogic_v / 2
let half_supply = vdd_v / 2
meas tran delay_on trig v(pha) val=$&half_logic rise=1 targ v(gpa) val=$&half_supply fall=1
meas tran delay trig v(pha) val=$&half_logic fall=1 targ v(gpa) val=$&half_supply rise=1
if delay <= 0
  echo note: the PHA-to-gate delay was not found
end
set delay_s = $&delay

* load preloaded, periods first_period to last_period
alterparam pre = 0
alterparam shift = $delay_s
reset
let t_end = last_period * period + 20e-9
tran 0.5n $&t_end
wrdata drive_parts.data v(vdd_sw) i(vvdd_sw) v(vdd_drv) i(vvdd_drv) v(vdd_ctl) i(vvdd_ctl) v(vdd_if) i(vvdd_if) v(vlogic) i(vvlogic) v(outa) v(outb) v(s2) v(x) i(ls)
echo period = $&period > drive_parts_params.txt
echo on_time = $&on_time >> drive_parts_params.txt
echo first_period = $&first_period >> drive_parts_params.txt
echo last_period = $&last_period >> drive_parts_params.txt
echo rs_load = $&rs_load >> drive_parts_params.txt
echo ls_load = $&ls_load >> drive_parts_params.txt
echo cs_load = $&cs_load >> drive_parts_params.txt
echo c0_load = $&c0_load >> drive_parts_params.txt
echo shift = $delay_s >> drive_parts_params.txt
rusage all
.endc

.end
