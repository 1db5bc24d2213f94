Level shifter fight ratio, delay, swing and idle current

* ============================================================================
* driver_shift.spice   Level shifter margin at the weakest pairing
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include $ROOT/build/xschem/welstep_driver.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------- supplies ---
vdda    vdda   0  {vdd}
vddl    vddl   0  {vddl}

* ---------------------------------------------------------------- input ---
* Logic output stand-in with 100 ps edges
vin     src    0  pulse(0 {vddl} 1u 0.1n 0.1n 1u 2u)
rin     src    in  2k

* ------------------------------------------------------------------ dut ---
xdut    in  out  outb  0  0  vdda  vddl  0  welstep_shift

* ----------------------------------------------------------------- load ---
* One gate-drive input of the driver on each output
xlp1    lo1  out   vdda  vdda  sg13_hv_pmos  w=0.3u  l=0.5u   ng=1  m=1
xln1    lo1  out   0     0     sg13_hv_nmos  w=1u    l=0.45u  ng=1  m=1
xlp2    lo2  outb  vdda  vdda  sg13_hv_pmos  w=0.3u  l=0.5u   ng=1  m=1
xln2    lo2  outb  0     0     sg13_hv_nmos  w=1u    l=0.45u  ng=1  m=1

.control
  save v(in) v(out) v(outb) v(vdda) v(vddl) i(vdda) i(vddl) v(xdut.xb) v(xdut.x)
  save @n.xdut.xmn1.nsg13_hv_nmos[ids] @n.xdut.xmp1.nsg13_hv_pmos[ids]
  save @n.xdut.xmn2.nsg13_hv_nmos[ids] @n.xdut.xmp2.nsg13_hv_pmos[ids]
  tran 0.2n 4u

  meas tran vdd_now  avg v(vdda) from=0 to=0.5u
  meas tran vddl_now avg v(vddl) from=0 to=0.5u
  let mid  = vdd_now / 2
  let half = vddl_now / 2

  * input device against the load it overrides, as the node crosses mid swing
  meas tran n1 find @n.xdut.xmn1.nsg13_hv_nmos[ids] when v(xdut.xb)=$&mid fall=1
  meas tran p1 find @n.xdut.xmp1.nsg13_hv_pmos[ids] when v(xdut.xb)=$&mid fall=1
  meas tran n2 find @n.xdut.xmn2.nsg13_hv_nmos[ids] when v(xdut.x)=$&mid fall=1
  meas tran p2 find @n.xdut.xmp2.nsg13_hv_pmos[ids] when v(xdut.x)=$&mid fall=1
  let fight_ratio = min(abs(n1 / p1), abs(n2 / p2))

  * half VDDL at the input to half VDDA at either output
  meas tran t_rise   trig v(in) val=$&half rise=1 targ v(out)  val=$&mid rise=1
  meas tran t_fall   trig v(in) val=$&half fall=1 targ v(out)  val=$&mid fall=1
  meas tran t_rise_b trig v(in) val=$&half rise=1 targ v(outb) val=$&mid fall=1
  meas tran t_fall_b trig v(in) val=$&half fall=1 targ v(outb) val=$&mid rise=1
  let delay_ns = max(max(t_rise, t_fall), max(t_rise_b, t_fall_b)) * 1e9

  * levels and idle current in both states
  meas tran out_hi  avg v(out)  from=1.6u to=1.9u
  meas tran outb_lo avg v(outb) from=1.6u to=1.9u
  meas tran out_lo  avg v(out)  from=2.6u to=2.9u
  meas tran outb_hi avg v(outb) from=2.6u to=2.9u
  let swing_loss_mv = max(max(vdd_now - out_hi, vdd_now - outb_hi), max(out_lo, outb_lo)) * 1e3
  let swing_loss_mv = abs(swing_loss_mv)
  meas tran ia_hi avg i(vdda) from=1.6u to=1.9u
  meas tran il_hi avg i(vddl) from=1.6u to=1.9u
  meas tran ia_lo avg i(vdda) from=2.6u to=2.9u
  meas tran il_lo avg i(vddl) from=2.6u to=2.9u
  let idle_na = max(max(abs(ia_hi), abs(ia_lo)), max(abs(il_hi), abs(il_lo))) * 1e9

  echo "fight_ratio = $&fight_ratio"
  echo "delay_ns = $&delay_ns"
  echo "swing_loss_mv = $&swing_loss_mv"
  echo "idle_na = $&idle_na"
.endc
.end
