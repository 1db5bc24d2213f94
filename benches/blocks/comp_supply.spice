Comparator supply current enabled and disabled

* ============================================================================
* comp_supply.spice   Comparator supply current and disabled output level
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $ROOT/build/xschem/welstep_comp.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------- supplies ---
* The load cell has its own VDDL so that only the comparator is measured
vdda   vdda   0  {vdd}
vddl   vddl   0  {vddl}
vddlc  vddlc  0  {vddl}

* --------------------------------------------------------------- enable ---
* TEST high from 10 us to 20 us
ven    ens    0  pwl(0 0  10u 0  10.005u {vdd}  20u {vdd}  20.005u 0)
venb   enbs   0  pwl(0 {vdd}  10u {vdd}  10.005u 0  20u 0  20.005u {vdd})
ren    ens    en     10k
renb   enbs   enb    10k

* ----------------------------------------------------------------- bias ---
* The reference block sources nothing while TEST is low, so the stand-in
* has no parallel resistor here.
ibias  vdda   ibias  pwl(0 0  10u 0  10.01u 5u  20u 5u  20.01u 0)
xcbias ibias  0      cparasitic  c=200f

* --------------------------------------------------------------- inputs ---
vthr   vthr   0  1.0
* out high for the first half of the enabled time, then low
vsense vsense 0  pwl(0 0.99  15u 0.99  15.01u 1.01)
rthr   vthr   inp    1k
rsense vsense inn    8k

* ------------------------------------------------------------------ dut ---
xdut   inp  inn  out  ibias  en  enb  vdda  vddl  0  welstep_comp

* ----------------------------------------------------------------- load ---
xload  outb   out    vddlc  0  sg13g2_inv_1
xwire  out    0      cparasitic  c=3f

.option num_threads=1 method=gear reltol=1e-4

.control
  save v(out) v(vddl) i(vdda) i(vddl)
  tran 10n 30u

* VDDA also feeds the bias stand-in, so ibias is counted once
  let itotal = -i(vdda) - i(vddl)
  meas tran idd_off  avg itotal from = 6u  to = 9.9u
  meas tran idd_high avg itotal from = 13u to = 14.9u
  meas tran idd_low  avg itotal from = 18u to = 19.9u
  meas tran idd_off2 avg itotal from = 26u to = 29.9u
  meas tran iddl_high avg i(vddl) from = 13u to = 14.9u
  meas tran iddl_low  avg i(vddl) from = 18u to = 19.9u
  meas tran out_off  max v(out)  from = 1u  to = 9.9u
  meas tran out_off2 max v(out)  from = 24u to = 29.9u

* wake-up ends at the last crossing of out after en rises
  let half = v(vddl)[0] / 2
  meas tran out_up   when v(out) = $&half cross = last from = 10u to = 14.9u

  let idd_off_na  = idd_off * 1e9
  let idd_off2_na = idd_off2 * 1e9
  let idd_on_ua   = max(idd_high, idd_low) * 1e6
  let iddl_on_na  = -min(iddl_high, iddl_low) * 1e9
  let out_off_mv  = max(out_off, out_off2) * 1000
  let wake_ns     = (out_up - 10u) * 1e9
  echo "idd_on_ua = $&idd_on_ua"
  echo "iddl_on_na = $&iddl_on_na"
  echo "idd_off_na = $&idd_off_na"
  echo "idd_off2_na = $&idd_off2_na"
  echo "out_off_mv = $&out_off_mv"
  echo "wake_ns = $&wake_ns"
.endc

.end
