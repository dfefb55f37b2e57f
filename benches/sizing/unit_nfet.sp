* one nfet_g5v0d10v5 finger, source current, gate and drain charge
* ============================================================================
* unit_nfet.sp     unit-finger figures of nfet_g5v0d10v5
* ============================================================================

* gainbridge.sizing.extract puts in the finger's size and junctions, the
* junctions it has with two contact columns per stripe (wide_ad, wide_as,
* wide_pd, wide_ps), vds_low, vds_fit and rgate. Every copy has its source and body on node rail.
vrail rail 0 0

* current sweep copies
* The current is read at the source, so the drain junction's leakage and GIDL,
* which flow to the body, stay out of g_m/I_D at 125 C.
vsweep g rail 0
vdlow dlow rail {vds_low}
vslow slow rail 0
xlow dlow g slow rail sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={finger_ad} as={finger_as} pd={finger_pd} ps={finger_ps}
vdfit dfit rail {vds_fit}
vsfit sfit rail 0
xfit dfit g sfit rail sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={finger_ad} as={finger_as} pd={finger_pd} ps={finger_ps}

* gate charged through rgate
vstep step 0 pulse(0 {vdd} {t_step} {t_edge} {t_edge} 1 2)
vqg step gi 0
rg gi gc {rgate}
xcg rail gc rail rail sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={finger_ad} as={finger_as} pd={finger_pd} ps={finger_ps}

* drain ramped with the gate off
vramp ramp 0 pulse(0 {vdd} {t_step} {t_ramp} {t_ramp} 1 2)
vqd ramp dq 0
xcd dq rail rail rail sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={finger_ad} as={finger_as} pd={finger_pd} ps={finger_ps}

* the same with the junctions of stripes of two contact columns
vqdw ramp dqw 0
xcdw dqw rail rail rail sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l}
+ ad={wide_ad} as={wide_as} pd={wide_pd} ps={wide_ps}

.include benches/sizing/unit_finger.ctl
.end
