* one pfet_g5v0d10v5 finger, source current, gate and drain charge
* ============================================================================
* unit_pfet.sp     unit-finger figures of pfet_g5v0d10v5
* ============================================================================

* gainbridge.sizing.extract puts in the finger's size and junctions, the
* junctions it has with two contact columns per stripe (wide_ad, wide_as,
* wide_pd, wide_ps), vds_low, vds_fit and rgate. Every copy has its source and body on node rail.

* The rail is held at ground and the gate and drain go negative. With the
* source at vdd, the finger's series-resistance nodes near 5 V round the
* current to steps of about 1e-16 A, which spoils g_m/I_D below 1 pA.
vrail rail 0 0

* current sweep copies
* The current is read at the source, so the drain junction's leakage and GIDL,
* which flow to the body, stay out of g_m/I_D at 125 C.
vsweep rail g 0
vdlow rail dlow {vds_low}
vslow rail slow 0
xlow dlow g slow rail sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={finger_ad} as={finger_as} pd={finger_pd} ps={finger_ps}
vdfit rail dfit {vds_fit}
vsfit rail sfit 0
xfit dfit g sfit rail sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={finger_ad} as={finger_as} pd={finger_pd} ps={finger_ps}

* gate discharged through rgate
vstep step 0 pulse(0 {-vdd} {t_step} {t_edge} {t_edge} 1 2)
vqg gi step 0
rg gc gi {rgate}
xcg rail gc rail rail sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={finger_ad} as={finger_as} pd={finger_pd} ps={finger_ps}

* drain ramped down with the gate off
vramp ramp 0 pulse(0 {-vdd} {t_step} {t_ramp} {t_ramp} 1 2)
vqd dq ramp 0
xcd dq rail rail rail sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={finger_ad} as={finger_as} pd={finger_pd} ps={finger_ps}

* the same with the junctions of stripes of two contact columns
vqdw dqw ramp 0
xcdw dqw rail rail rail sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={wide_ad} as={wide_as} pd={wide_pd} ps={wide_ps}

.include benches/sizing/unit_finger.ctl
.end
