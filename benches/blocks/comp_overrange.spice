Comparator with SENSE beyond the input range

* ============================================================================
* comp_overrange.spice   Comparator output with SENSE at 2.3 V and 0 V
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $ROOT/build/xschem/welstep_comp.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------- supplies ---
vdda   vdda   0  {vdd}
vddl   vddl   0  {vddl}
vddlc  vddlc  0  {vddl}

* --------------------------------------------------------------- enable ---
ven    ens    0  {vdd}
venb   enbs   0  0
ren    ens    en     10k
renb   enbs   enb    10k

* ----------------------------------------------------------------- bias ---
ibias  vdda   ibias  5u
ribias vdda   ibias  100meg

* --------------------------------------------------------------- inputs ---
* VTHR at 0.5 V. SENSE climbs to 2.3 V, drops to 5 mV below VTHR, falls to
* 0 V and returns to 5 mV above VTHR.
vthr   vthr   0  0.5
vsense vsense 0  pwl(0     0.6    2u     0.6    2.1u   2.3
+                    5u    2.3    5.1u   0.495  7u     0.495
+                    7.1u  0      9u     0      9.1u   0.505)
rthr   vthr   inp    1k
rsense vsense inn    8k

* ------------------------------------------------------------------ dut ---
xdut   inp  inn  out  ibias  en  enb  vdda  vddl  0  welstep_comp

* ----------------------------------------------------------------- load ---
xload  outb   out    vddlc  0  sg13g2_inv_1
xwire  out    0      cparasitic  c=3f

.option num_threads=1 method=gear reltol=1e-4

.control
  save v(out) v(inp) v(inn) v(vddl)
  tran 2n 11u

  let vid  = v(inp) - v(inn)
  let half = v(vddl)[0] / 2
  meas tran out_high_max max v(out) from = 1u   to = 5.05u
  meas tran out_zero_min min v(out) from = 7.5u to = 9.05u

* recovery ends at the last crossing of out within 2 us of the input step,
* and an output on the wrong side at the end is given the whole 2 us
  meas tran cross_rise   when vid = 0 rise = 1 from = 5u
  meas tran out_rise     when v(out) = $&half cross = last from = 5u to = 7u
  meas tran cross_fall   when vid = 0 fall = 1 from = 9u
  meas tran out_fall     when v(out) = $&half cross = last from = 9u to = 11u
  meas tran end_rise     find v(out) at = 7u
  meas tran end_fall     find v(out) at = 11u

  let out_sense23_mv = out_high_max * 1000
  let out_sense0_mv  = out_zero_min * 1000
  let recover_ns     = (out_rise - cross_rise) * 1e9
  let return_ns      = (out_fall - cross_fall) * 1e9
  if end_rise < half
    let recover_ns = 2000
  end
  if end_fall > half
    let return_ns = 2000
  end
  echo "out_sense23_mv = $&out_sense23_mv"
  echo "out_sense0_mv = $&out_sense0_mv"
  echo "recover_ns = $&recover_ns"
  echo "return_ns = $&return_ns"
.endc

.end
