Test path sense voltage, drop and settling with the test bus open and closed

* ============================================================================
* testpath_sense.spice   Sense resistor, switch drop and settling
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include $ROOT/build/xschem/welstep_testpath.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------- supplies ---
vdda    vdda   0  {vdd}
vddl    vddl   0  {vddl}

* ------------------------------------------------------------- controls ---
* testh and testhb from the reference block, atb_en from the logic
ven     ens    0     {vdd}
ren     ens    en    10k
venb    enbs   0     0
renb    enbs   enb   10k
vbusoff offs   0     0
rbusoff offs   aoff  2k
vbuson  ons    0     {vddl}
rbuson  ons    aon   2k

* ------------------------------------------------------- array stand-in ---
* Codes 48, 208 and 255 on the output pin with its 20 pF
iopen   0      iopen   pwl(0 48u  3u 48u  3.01u 208u  6u 208u  6.01u 255u)
ropen   iopen  0       50meg
copen   iopen  0       20p
iclose  0      iclose  pwl(0 48u  3u 48u  3.01u 208u  6u 208u  6.01u 255u)
rclose  iclose 0       50meg
cclose  iclose 0       20p

* ------------------------------------------------------------------ dut ---
xopen   iopen   sopen   bopen   en  enb  aoff  0  vdda  vddl  0  welstep_testpath
xclose  iclose  sclose  bclose  en  enb  aon   0  vdda  vddl  0  welstep_testpath

* ----------------------------------------------------------- tester bus ---
cbopen  bopen   0  100p
cbclose bclose  0  100p

* ----------------------------------------------------------- sense loads ---
* Sense wire and, as 0.5 pF, the gate of the comparator input device
xwopen  sopen   0  cparasitic  C=80f
xwclose sclose  0  cparasitic  C=80f
xcopen  sopen   0  cparasitic  C=0.5p
xcclose sclose  0  cparasitic  C=0.5p

.control
  save v(iopen) v(sopen) v(iclose) v(sclose) v(bclose)
  tran 1n 8u

  * sensed voltage and switch drop
  meas tran s_48   find v(sopen) at=2.95u
  meas tran s_208  find v(sopen) at=5.95u
  meas tran s_255  find v(sopen) at=7.95u
  meas tran o_208  find v(iopen) at=5.95u
  meas tran o_255  find v(iopen) at=7.95u
  let sense_kohm  = (s_208 - s_48) / 160u / 1k
  let drop_208_mv = (o_208 - s_208) * 1e3
  let drop_255_mv = (o_255 - s_255) * 1e3
  let lsb_v       = sense_kohm * 1m

  * bus open, as during the search
  let target = s_48 + 0.632 * (s_208 - s_48)
  meas tran t_open  when v(sopen)=$&target rise=1 from=3u
  meas tran s_open  find v(sopen) at=5u
  let tau_open_ns      = (t_open - 3u) * 1e9
  let residue_open_lsb = abs(s_open - s_208) / lsb_v

  * bus closed
  meas tran c_48    find v(sclose) at=2.95u
  let ctarget = c_48 + 0.632 * (s_208 - c_48)
  meas tran t_close when v(sclose)=$&ctarget rise=1 from=3u
  meas tran s_close find v(sclose) at=5u
  meas tran b_close find v(bclose) at=5u
  let tau_close_ns      = (t_close - 3u) * 1e9
  let residue_close_lsb = abs(s_close - s_208) / lsb_v
  let bus_residue_lsb   = abs(b_close - s_208) / lsb_v

  echo "sense_48_v = $&s_48"
  echo "sense_208_v = $&s_208"
  echo "sense_kohm = $&sense_kohm"
  echo "drop_208_mv = $&drop_208_mv"
  echo "drop_255_mv = $&drop_255_mv"
  echo "tau_open_ns = $&tau_open_ns"
  echo "residue_open_lsb = $&residue_open_lsb"
  echo "tau_close_ns = $&tau_close_ns"
  echo "residue_close_lsb = $&residue_close_lsb"
  echo "bus_residue_lsb = $&bus_residue_lsb"
.endc
.end
