Welstep placed as the integrator places it

* ============================================================================
* top_level.spice   The shipped top level at one operating point
* ============================================================================

* Only the shipped view and the netlists that it names: the leaf cells, the
* synthesised welstep_ctrl and the kit's cells. No model card for the logic.
.include $ROOT/spice/welstep.spice

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* RST_N held low, so that every register of welstep_ctrl has a known level
rrst   rst_n  0  1k
rclk   clk    0  1k
rtest  test   0  1k
rstart start  0  1k
rload  load   0  1k
rrange range  0  1k
rc7    code7  0  1k
rc6    code6  0  1k
rc5    code5  0  1k
rc4    code4  0  1k
rc3    code3  0  1k
rc2    code2  0  1k
rc1    code1  0  1k
rc0    code0  0  1k
rtrim3 trim3  0  1k
rtrim2 trim2  0  1k
rtrim1 trim1  0  1k
rtrim0 trim0  0  1k
vthr   vthr   0  1.0
catb   atb    0  100p
csdo   sdo    0  1p
cdone  done   0  1p

* ------------------------------------------------------------------- load ---
vout  iout  0  1.0

* -------------------------------------------------------------------- dut ---
* Pins in the order of xschem/welstep.sym
x1  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+   range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0
+   welstep

* -------------------------------------------------------- operating point ---
* The registers are read by their names in welstep_ctrl. A top level that
* does not hold welstep_ctrl as x1.xctrl has none of these nets, and
* ngspice stops.
.control
  op
  let high = v(vddl) / 2
  let registers_set = (v(x1.xctrl.busy) gt high) + (v(x1.xctrl.loaded) gt high)
+   + (v(x1.xctrl.finished) gt high) + (v(x1.xctrl.pulse_en) gt high)
+   + (v(x1.xctrl.start_meta) gt high) + (v(x1.xctrl.start_sync) gt high)
+   + (v(x1.xctrl.start_last) gt high)
+   + (v(x1.xctrl.step_3) gt high) + (v(x1.xctrl.step_2) gt high)
+   + (v(x1.xctrl.step_1) gt high) + (v(x1.xctrl.step_0) gt high)
+   + (v(x1.xctrl.sar_7) gt high) + (v(x1.xctrl.sar_6) gt high)
+   + (v(x1.xctrl.sar_5) gt high) + (v(x1.xctrl.sar_4) gt high)
+   + (v(x1.xctrl.sar_3) gt high) + (v(x1.xctrl.sar_2) gt high)
+   + (v(x1.xctrl.sar_1) gt high) + (v(x1.xctrl.sar_0) gt high)
  let iout_na = i(vout) * 1e9
  print registers_set iout_na
  rusage time
.endc
.end
