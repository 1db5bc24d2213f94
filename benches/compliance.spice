Welstep code-255 current against output voltage

* ============================================================================
* compliance.spice   Full-scale current from 0.2 to 2.4 V
* ============================================================================

.include $ROOT/spice/welstep.spice

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Code 255 through 1 kOhm, latches transparent
vcode  ones  0  {vddl}
rd0  ones d0   1k
rd1  ones d1   1k
rd2  ones d2   1k
rd3  ones d3   1k
rd4  ones d4   1k
rd5  ones d5   1k
rd6  ones d6   1k
rd7  ones d7   1k
rd8  ones d8   1k
rd9  ones d9   1k
rd10 ones d10  1k
rd11 ones d11  1k
rle  ones  lenable  1k

* RANGE through 1 kOhm, latched with the code. The 1 uA range unless a
* row sets range.
.param range = 0
vrange rangein 0  {range * vddl}
rdrange rangein drange 1k

rtrim3 trim3 0  1k
rtrim2 trim2 0  1k
rtrim1 trim1 0  1k
rtrim0 trim0 0  1k
rtest  test  0  1k
ratben atb_en 0 1k
vthr   vthr  0  1.0
ratb   atb   0  1meg

* ------------------------------------------------------------------- load ---
vout  iout  0  1.0

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+     d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange lenable comp vdda vddl 0  welstep_core
ccomp comp 0 5f

.control
  dc vout 0.2 2.4 0.01
  let iout = i(vout)
  meas dc i_mid   find iout at=1.0
  meas dc i_max   max  iout from=0.2 to=2.0
  meas dc i_min   min  iout from=0.2 to=2.0
  meas dc i_max24 max  iout from=0.2 to=2.4
  meas dc i_min24 min  iout from=0.2 to=2.4
  let lsb = i_mid / 255
  let delta_lsb = (i_max - i_min) / lsb
  let delta_24_lsb = (i_max24 - i_min24) / lsb
  let fullscale_ua = i_mid * 1e6
  print delta_lsb delta_24_lsb fullscale_ua
  rusage time
.endc
.end
