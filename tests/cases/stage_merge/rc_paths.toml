# path figures of the full rc stage
vdd_outa_ohm = 0.7
outa_vss_ohm = 0.46
vdd_outb_ohm = 0.72
outb_vss_ohm = 0.5
