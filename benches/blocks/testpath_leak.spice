Test path leakage from the output with the path open

* ============================================================================
* testpath_leak.spice   Output leakage and sense level, path open
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include $ROOT/build/xschem/welstep_testpath.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------- supplies ---
vdda    vdda   0  {vdd}
vddl    vddl   0  {vddl}

* ------------------------------------------------------------- controls ---
ven     ens    0    0
ren     ens    en   10k
venb    enbs   0    {vdd}
renb    enbs   enb  10k
vbus    buss   0    0
rbus    buss   aen  2k

* ------------------------------------------------------------------ dut ---
x02     o02  s02  b02  en  enb  aen  0  vdda  vddl  0  welstep_testpath
x10     o10  s10  b10  en  enb  aen  0  vdda  vddl  0  welstep_testpath
x20     o20  s20  b20  en  enb  aen  0  vdda  vddl  0  welstep_testpath
cb02    b02  0    100p
cb10    b10  0    100p
cb20    b20  0    100p

* ---------------------------------------------------------- output pins ---
vo02    o02  0  0.2
vo10    o10  0  1.0
vo20    o20  0  2.0

.control
  save i(vo02) i(vo10) i(vo20) v(s20) i(vdda) i(vddl)
  tran 10n 4u

  meas tran l_02  avg i(vo02)  from=3u to=4u
  meas tran l_10  avg i(vo10)  from=3u to=4u
  meas tran l_20  avg i(vo20)  from=3u to=4u
  meas tran s_20  avg v(s20)   from=3u to=4u
  meas tran ia    avg i(vdda)  from=3u to=4u
  meas tran il    avg i(vddl)  from=3u to=4u

  let leak_02_na   = abs(l_02) * 1e9
  let leak_10_na   = abs(l_10) * 1e9
  let leak_20_na   = abs(l_20) * 1e9
  let sense_off_mv = abs(s_20) * 1e3
  let idle_na      = max(abs(ia), abs(il)) / 3 * 1e9
  echo "leak_02_na = $&leak_02_na"
  echo "leak_10_na = $&leak_10_na"
  echo "leak_20_na = $&leak_20_na"
  echo "sense_off_mv = $&sense_off_mv"
  echo "idle_na = $&idle_na"
.endc
.end
