Welstep comparator decision at 2 mV of overdrive

* ============================================================================
* comp_decision.spice   Comparator decision about its own trip point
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
* SENSE is set about the trip point once the search has found it
vthrs  thrs   0  0.5
vsense senses 0  dc 0.5  pwl(0 0.5  1u 0.5)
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
    let cm = $tag / 10
    alter vthrs dc = $&cm

* trip point from a DC sweep either way, SENSE at its source
    let lo = cm - 10m
    let hi = cm + 10m
    dc vsense $&lo $&hi 20u
    let half = v(vddl)[0] / 2
    meas dc trip_up when v(comp) = $&half fall = 1
* Each sweep makes a new plot, which hides the vectors of the one before,
* so the bounds are set again and the first trip point is read as dc1.
    let hi = $tag / 10 + 10m
    let lo = $tag / 10 - 10m
    dc vsense $&hi $&lo -20u
    let half = v(vddl)[0] / 2
    meas dc trip_down when v(comp) = $&half rise = 1
    let trip = (trip_down + dc1.trip_up) / 2
    let offset = (trip - $tag / 10) * 1000
    let hysteresis = (dc1.trip_up - trip_down) * 1000
    echo "offset_cm{$tag}_mv = $&offset"
    echo "hysteresis_cm{$tag}_mv = $&hysteresis"

* 100 mV above the trip point, 2 mV below at 3 us, 100 mV below at 6 us,
* 2 mV above at 9 us, with 10 ns edges
    let above   = trip + 0.1
    let below   = trip - 0.1
    let over_lo = trip - 2m
    let over_hi = trip + 2m
    alter vsense dc = $&above
    alter @vsense[pwl] = [ 0 $&above 3u $&above 3.01u $&over_lo 6u $&over_lo 6.01u $&below 9u $&below 9.01u $&over_hi ]
    tran 10n 12u
    wrdata decision_cm{$tag}.txt v(comp) v(vddl) v(sense)
    destroy all
  end
  rusage time
.endc
.end
