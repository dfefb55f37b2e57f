* ============================================================================
* bridge_sources.spice     bridge of wide kit switches and known path resistors
* ============================================================================

* The gating is a set of ideal sources. Each switch is wide enough to add
* about 0.1 ohm to its path resistor, whose values differ so that a swapped
* figure shows.
.subckt bridge EN PHA PHB OUTA OUTB VDD VLOGIC VSS
bgpa GPA VSS v = (v(EN,VSS) > 0.9 && v(PHA,VSS) > 0.9) ? 0 : v(VDD,VSS)
bgpb GPB VSS v = (v(EN,VSS) > 0.9 && v(PHB,VSS) > 0.9) ? 0 : v(VDD,VSS)
bgna GNA VSS v = (v(EN,VSS) < 0.9 || v(PHB,VSS) > 0.9) ? v(VDD,VSS) : 0
bgnb GNB VSS v = (v(EN,VSS) < 0.9 || v(PHA,VSS) > 0.9) ? v(VDD,VSS) : 0
xpa  pa_d GPA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 m=1000
xna  na_d GNA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 m=500
xpb  pb_d GPB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 m=1000
xnb  nb_d GNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 m=500
rpa  OUTA pa_d 100
rna  OUTA na_d 200
rpb  OUTB pb_d 300
rnb  OUTB nb_d 400
rrun RUN VSS 1meg
rarm ARM VSS 1meg
.ends
