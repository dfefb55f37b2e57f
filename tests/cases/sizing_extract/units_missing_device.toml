# ============================================================================
# units_missing_device.toml     corner without a pfet table
# ============================================================================

[tt]
ratio_equal_resistance = 2.84
ratio_least_loss       = 1.80

[tt.nfet]
vdd              = 5.0
temp             = 27.0
width_um         = 40.0
length_um        = 0.5
vt               = 0.92
kprime           = 0.0002
theta1           = 0.4
theta2           = 0.005
fit_error_pct    = 1.1
kprime_points    = 0.000165
theta1_points    = 0.3
theta2_points    = 0.01
points_error_pct = 13.0
cg_tau_f         = 65e-15
cg_f             = 65.5e-15
cd_f             = 16e-15
cd_wide_f        = 30e-15
r_unit_ohm       = 44.5
