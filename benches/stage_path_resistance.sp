* stage path on-resistance at 0.1 V across each conducting path
* ============================================================================
* stage_path_resistance.sp     on-resistance of the bridge's four paths at DC
* ============================================================================

* The runner supplies the models, the corner and the bridge netlist, so the
* same deck measures the schematic, the full rc and the merged stage. Bridge
* xa has EN and PHA high, so PA and NB conduct. Bridge xb has EN and PHB high,
* so PB and NA conduct. Each output is held 0.1 V off its rail.

* RUN and ARM are latches with no single DC solution while EN and a phase are
* high. A nodeset lets them fall back in the full rc netlist, where the rest
* of each net hangs off the named piece, so both are held high by .ic during
* the operating point and the currents are read after 100 ns of transient.

* ---------------------------------------------------------------- supplies and inputs

vvdd    vdd    0 {vdd}
vvlogic vlogic 0 {vlogic}
vhigh   high   0 {vlogic}
vlow    low    0 0

* ---------------------------------------------------------------- PA and NB on

xa      high high low outa_a outb_a vdd vlogic 0 bridge
vouta_a outa_a 0 {vdd-0.1}
voutb_a outb_a 0 0.1

* ---------------------------------------------------------------- PB and NA on

xb      high low high outa_b outb_b vdd vlogic 0 bridge
vouta_b outa_b 0 0.1
voutb_b outb_b 0 {vdd-0.1}

.ic v(xa.run)={vdd} v(xa.arm)={vdd} v(xb.run)={vdd} v(xb.arm)={vdd}

.control
tran 1n 100n
let last = length(time) - 1
let vdd_outa = 0.1 / i(vouta_a)[last]
let outb_vss = 0.1 / (-i(voutb_a)[last])
let vdd_outb = 0.1 / i(voutb_b)[last]
let outa_vss = 0.1 / (-i(vouta_b)[last])
echo "vdd_outa_ohm = $&vdd_outa"
echo "outa_vss_ohm = $&outa_vss"
echo "vdd_outb_ohm = $&vdd_outb"
echo "outb_vss_ohm = $&outb_vss"
rusage all
.endc
.end
