* ============================================================================
* bridge_schematic.spice     top of a small bridge, switch instances as drawn
* ============================================================================
.subckt bridge EN PHA PHB OUTA OUTB VDD VLOGIC VSS
*.PININFO EN:I PHA:I PHB:I OUTA:B OUTB:B VDD:B VLOGIC:B VSS:B
xila REQ_HA REQ_LA GPA GNA ON_HA ON_LA VDD VSS interlock
xdpa ON_HA GPA VDD VSS driver_p
xdna ON_LA GNA VDD VSS driver_n
xpa OUTA GPA VDD VDD switch_p
xna OUTA GNA VSS VSS VDD switch_n
xilb REQ_HB REQ_LB GPB GNB ON_HB ON_LB VDD VSS interlock
xdpb ON_HB GPB VDD VSS driver_p
xdnb ON_LB GNB VDD VSS driver_n
xpb OUTB GPB VDD VDD switch_p
xnb OUTB GNB VSS VSS VDD switch_n
.ends
