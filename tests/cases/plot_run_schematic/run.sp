* run at slow, 3 V, -40 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.option seed=1 reltol=1e-4
.temp -40.0
.param vdd=3.0
.param vddl=1.08
.param vthr=1.5
.include cells.spice
.end
