VDDL-present detector thresholds, hysteresis and idle current

* ============================================================================
* detect.spice   VDDL-present detector swept by a slow VDDL ramp
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include $ROOT/build/xschem/welstep_detect.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------- supplies ---
* VDDL rises to 1.32 V in 100 us and falls back in the next 100 us
vdda    vdda   0  {vdd}
vddl    vddl   0  pwl(0 0  100u 1.32  200u 0)

* ------------------------------------------------------------------ dut ---
xdut    safe  present  vdda  vddl  0  welstep_detect

* ----------------------------------------------------------------- load ---
* The override gates of 18 shifters and the wire to them
xwsafe  safe     0  cparasitic  C=180f
xwpres  present  0  cparasitic  C=200f

.control
  save v(safe) i(vdda)
  tran 0.1u 200u
  meas tran release when v(safe)=1.5 fall=1
  meas tran assert  when v(safe)=1.5 rise=1
  meas tran idle    avg i(vdda) from=95u to=105u
  meas tran absent  avg i(vdda) from=195u to=200u
  let rise_v = release * 1.32 / 100u
  let fall_v = (200u - assert) * 1.32 / 100u
  let hysteresis_mv = (rise_v - fall_v) * 1000
  let idle_na = -idle * 1e9
  let absent_na = -absent * 1e9
  print rise_v fall_v hysteresis_mv idle_na absent_na
.endc
.end
