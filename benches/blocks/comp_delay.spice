Comparator delay for a 5 mV overdrive after 100 mV of the other sign

* ============================================================================
* comp_delay.spice   Comparator decision delay at both common-mode ends
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $ROOT/build/xschem/welstep_comp.spice
.include sg13g2_stdcell.spice

.param vcm=1.0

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
* VTHR minus SENSE steps through -100, +5, +100 and -5 mV with 10 ns edges
vthr   vthr   0  {vcm}
vsense vsense 0  pwl(0      {vcm+0.1}    1u      {vcm+0.1}
+                    1.01u  {vcm-0.005}  2u      {vcm-0.005}
+                    2.01u  {vcm-0.1}    3u      {vcm-0.1}
+                    3.01u  {vcm+0.005})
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
  let delay_max_ns = 0

  foreach tag 05 16
    let cm = $tag / 10
    alterparam vcm = $&cm
    reset
    tran 1n 4u

* delay from the input crossing to the last crossing of out at half VDDL
* within the 1 us after the step. An output on the wrong side at the end of
* the window is given the whole window.
    let vid  = v(inp) - v(inn)
    let half = v(vddl)[0] / 2
    meas tran cross_rise when vid = 0 rise = 1 from = 0.9u
    meas tran out_rise   when v(out) = $&half cross = last from = 1u to = 2u
    meas tran end_rise   find v(out) at = 2u
    meas tran cross_fall when vid = 0 fall = 1 from = 2.5u
    meas tran out_fall   when v(out) = $&half cross = last from = 3u to = 4u
    meas tran end_fall   find v(out) at = 4u
    let rise_ns = (out_rise - cross_rise) * 1e9
    let fall_ns = (out_fall - cross_fall) * 1e9
    if end_rise < half
      let rise_ns = 1000
    end
    if end_fall > half
      let fall_ns = 1000
    end
    let const.delay_max_ns = max(const.delay_max_ns, max(rise_ns, fall_ns))
    echo "delay_rise_cm{$tag}_ns = $&rise_ns"
    echo "delay_fall_cm{$tag}_ns = $&fall_ns"
  end

  echo "delay_max_ns = $&const.delay_max_ns"
.endc

.end
