* run at tt, 3.3 V, 25 C
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.option seed=1 reltol=1e-4
.temp 25
.param vdd=3.3
.param vddl=1.2
.include cells.spice
vout iout 0 1.0
.param vdd=3.3
.param vddl=1.2
.end
