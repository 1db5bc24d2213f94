Welstep output current from reset to the next load

* ============================================================================
* reset.spice   RST_N pulsed with code 255 on the bus
* ============================================================================

.include $ROOT/spice/welstep.spice
.include $ROOT/benches/welstep_cosim.spice

* ------------------------------------------------------------------ logic ---
* The card stays in the deck, so that signoff links the compiled logic
.model welstep_gates d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/ctrl/welstep_logic.vvp"] delay=100p

* -------------------------------------------------------------- simulator ---
* The trapezoidal rule leaves the 255 uA step ringing, 1.7 uA from point to
* point in the current of vout, so this bench integrates with gear.
.option method=gear

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Normal mode with code 255 on the bus throughout. Code 255 is loaded at
* 1 us, RST_N is low from 4 to 6 us with LOAD low, and the next load is at
* 10 us. The window starts 1 us after RST_N falls, so that the drivers can
* steer the 255 uA away, and ends where LOAD rises. Inputs through 1 kOhm
* with 10 ns edges, the clock running throughout.
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.5u 0  {0.5u+edge} {vddl}  4u {vddl}  {4u+edge} 0
+                    6u 0  {6u+edge} {vddl})
vcode  codes  0  {vddl}
vload  loads  0  pwl(0 0  1u 0  {1u+edge} {vddl}  2u {vddl}  {2u+edge} 0
+                    10u 0  {10u+edge} {vddl}  11u {vddl}  {11u+edge} 0)
rclk   clks   clk    1k
rrst   rsts   rst_n  1k
rc7    codes  code7  1k
rc6    codes  code6  1k
rc5    codes  code5  1k
rc4    codes  code4  1k
rc3    codes  code3  1k
rc2    codes  code2  1k
rc1    codes  code1  1k
rc0    codes  code0  1k
rrange range  0      1k
rload  loads  load   1k
rtest  test   0      1k
rstart start  0      1k
rtrim3 trim3  0      1k
rtrim2 trim2  0      1k
rtrim1 trim1  0      1k
rtrim0 trim0  0      1k
vthr   vthr   0      1.0
ratb   atb    0      10meg
csdo   sdo    0      1p
cdone  done   0      1p

* ------------------------------------------------------------------- load ---
vout  iout  0  1.0

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+     range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0  welstep_cosim

* --------------------------------------------------------------- power-up ---
* The RANGE latch starts in the 1 uA range, where the detector leaves it at
* power-up. With VDDL present at the operating point it can settle either
* way, and the first load then becomes a range change of about 5 us.
.ic v(xdut.xcore.xmode.dl)=0

.control
  save i(vout) v(rst_n) v(load) v(xdut.le) v(xdut.d11) v(xdut.d0)
  tran 20n 12u 0 200n
  meas tran i_before avg i(vout) from=3.5u  to=4u
  meas tran i_high   max i(vout) from=5u    to=10u
  meas tran i_low    min i(vout) from=5u    to=10u
  meas tran i_after  avg i(vout) from=11.5u to=12u
  let before_ua = i_before * 1e6
  let high = abs(i_high)
  let low = abs(i_low)
  let reset_lsb = (high + low + abs(high - low)) / 2 / 1e-6
  let reload_ua = i_after * 1e6
  print before_ua reset_lsb reload_ua
  set wr_singlescale
  set wr_vecnames
  wrdata look_wave.txt i(vout) v(rst_n) v(load) v(xdut.le) v(xdut.d11) v(xdut.d0)
  rusage time
.endc
.end
