VDDL-present detector thresholds, hysteresis and idle current

* ============================================================================
* detect.spice   VDDL-present detector swept by a slow VDDL ramp
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include $ROOT/build/xschem/welstep_detect.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------- supplies ---
* VDDL rises to 1.32 V in ramp and falls back in the next ramp. The
* figures of the datasheet and of the crossings come from 100 us; the
* detector's own delay adds to its hysteresis on so fast a ramp.
.param ramp = 100u
.csparam ramp = {ramp}
vdda    vdda   0  {vdd}
vddl    vddl   0  pwl(0 0  {ramp} 1.32  {2 * ramp} 0)

* ------------------------------------------------------------------ dut ---
xdut    safe  present  vdda  vddl  0  welstep_detect

* ----------------------------------------------------------------- load ---
* The override gates of 18 shifters and the wire to them
xwsafe  safe     0  cparasitic  C=180f
xwpres  present  0  cparasitic  C=200f

.control
  save v(safe) i(vdda)
  let tstep = ramp / 1000
  let tstop = 2 * ramp
  let up_from = 0.95 * ramp
  let up_to = 1.05 * ramp
  let down_from = 1.95 * ramp
  tran $&tstep $&tstop
  meas tran release when v(safe)=1.5 fall=1
  meas tran assert  when v(safe)=1.5 rise=1
  meas tran idle    avg i(vdda) from=$&up_from to=$&up_to
  meas tran absent  avg i(vdda) from=$&down_from to=$&tstop
  let rise_v = release * 1.32 / ramp
  let fall_v = (2 * ramp - assert) * 1.32 / ramp
  let hysteresis_mv = (rise_v - fall_v) * 1000
  let idle_na = -idle * 1e9
  let absent_na = -absent * 1e9
  print rise_v fall_v hysteresis_mv idle_na absent_na
.endc
.end
