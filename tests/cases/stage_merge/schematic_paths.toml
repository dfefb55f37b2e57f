# path figures of the schematic
vdd_outa_ohm = 0.6
outa_vss_ohm = 0.4
vdd_outb_ohm = 0.6
outb_vss_ohm = 0.4
