Welstep placed as the integrator places it

* ============================================================================
* top_level.spice   The shipped top level held in reset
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
* RST_N low throughout, START and every code bit high, CLK rising at 20 ns
* and LOAD high from 40 to 60 ns. A reset that reaches welstep_ctrl keeps
* every register at its reset level through both edges. Inputs through
* 1 kOhm with 1 ns edges
vhigh  highs  0  {vddl}
vclk   clks   0  pwl(0 0  20n 0  21n {vddl})
vload  loads  0  pwl(0 0  40n 0  41n {vddl}  60n {vddl}  61n 0)
rrst   rst_n  0      1k
rclk   clks   clk    1k
rtest  test   0      1k
rstart highs  start  1k
rload  loads  load   1k
rrange range  0      1k
rc7    highs  code7  1k
rc6    highs  code6  1k
rc5    highs  code5  1k
rc4    highs  code4  1k
rc3    highs  code3  1k
rc2    highs  code2  1k
rc1    highs  code1  1k
rc0    highs  code0  1k
rtrim3 trim3  0      1k
rtrim2 trim2  0      1k
rtrim1 trim1  0      1k
rtrim0 trim0  0      1k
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

* -------------------------------------------------------------- simulator ---
* The tightened charge tolerance of the TEST-drop bench, without which the
* kit's flip-flops pass data straight through on a clock edge
.option chgtol=1e-16 trtol=3

* ------------------------------------------------------------- registers ---
* The registers are read by their names in welstep_ctrl at 80 ns. A top
* level that does not hold welstep_ctrl as x1.xctrl has none of these nets,
* and ngspice stops.
.control
  tran 1n 80n
  let last = length(time) - 1
  let high = v(vddl)[last] / 2
  let level = v(x1.xctrl.busy)
  let registers_set = level[last] gt high
  foreach name loaded finished pulse_en start_meta start_sync start_last
+   step_3 step_2 step_1 step_0 sar_7 sar_6 sar_5 sar_4 sar_3 sar_2 sar_1 sar_0
    let level = v(x1.xctrl.$name)
    let registers_set = registers_set + (level[last] gt high)
  end
  let current = i(vout)
  let iout_na = current[last] * 1e9
  print registers_set iout_na
  rusage time
.endc
.end
