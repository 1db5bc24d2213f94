Welstep comparator hysteresis from a slow up-and-down ramp

* ============================================================================
* comp_hysteresis.spice   Comparator trip points on a slow ramp
* ============================================================================

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* Test mode throughout, trim at zero, every input through 1 kOhm
vtest  tests  0  {vddl}
rtest  tests  test   1k
rtrim3 trim3  0      1k
rtrim2 trim2  0      1k
rtrim1 trim1  0      1k
rtrim0 trim0  0      1k
rdrange drange 0     1k
vle    les    0      {vddl}
rle    les    le     1k
xdet   safe present vdda vddl 0  welstep_detect
xmode  drange le rangeh rangehb safe vdda vddl 0  welstep_mode
xref   iref vbp vbc ibias trim3 trim2 trim1 trim0 test testh testhb
+      rangeh rangehb safe vdda vddl 0  welstep_ref

* The array's gates stand on the two bias lines
xwvbp  vbp    vdda  cparasitic  C=400f
xwvbc  vbc    vdda  cparasitic  C=400f

* ----------------------------------------------------------------- inputs ---
* SENSE ramps from 5 mV below VTHR to 5 mV above it and back, at 0.1 mV/us
vthrs  thrs   0  0.5
vsense senses 0  pwl(0 0.495  5u 0.495  105u 0.505  205u 0.495)
rthr   thrs   vthr   1k
rsense senses sense  8k

* -------------------------------------------------------------------- dut ---
xdut   vthr sense comp ibias testh testhb vdda vddl 0  welstep_comp

* ------------------------------------------------------------- wire loads ---
xwsense sense  0  cparasitic  C=80f
xwibias ibias  0  cparasitic  C=60f
xwtest  testh  0  cparasitic  C=60f
xwtestb testhb 0  cparasitic  C=60f
xwrng   rangeh  0  cparasitic  C=100f
xwrngb  rangehb 0  cparasitic  C=100f
xwcomp  comp   0  cparasitic  C=20f

* ------------------------------------------------------------------- load ---
* The seven logic inputs that COMP drove in the netlist synthesised before
* the reset hold, other inputs high. It now drives eight (six a21oi_1, a
* nand3_1 and a nand3b_1), so this load is about one input light.
xl1  l1  vddl  comp  vddl  vddl  0  sg13g2_and3_1
xl2  l2  vddl  comp  vddl  vddl  0  sg13g2_and3_1
xl3  l3  comp  vddl  vddl  vddl  vddl  0  sg13g2_nand4_1
xl4  l4  vddl  vddl  vddl  comp  vddl  0  sg13g2_nand4_1
xl5  l5  vddl  comp  vddl  vddl  0  sg13g2_nand3_1
xl6  l6  vddl  comp  vddl  vddl  0  sg13g2_nand3_1
xl7  l7  comp  vddl  0  sg13g2_inv_1

.control
  set wr_singlescale
  set wr_vecnames
  save v(comp) v(vthr) v(sense) v(vddl)

  foreach tag 05 15
    let cm    = $tag / 10
    let start = cm - 5m
    let turn  = cm + 5m
    alter vthrs dc = $&cm
    alter @vsense[pwl] = [ 0 $&start 5u $&start 105u $&turn 205u $&start ]
    tran 50n 205u
    wrdata hysteresis_cm{$tag}.txt v(comp) v(vddl) v(sense) v(vthr)
    destroy all
  end
  rusage time
.endc
.end
