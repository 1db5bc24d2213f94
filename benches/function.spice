Welstep whole circuit, codes loaded at the port in normal mode

* ============================================================================
* function.spice   Codes 0, 128 and 255 through CODE and LOAD
* ============================================================================

.include $ROOT/spice/welstep.spice
.include $ROOT/benches/welstep_cosim.spice

* ------------------------------------------------------------------ logic ---
* The card stays in the deck, so that signoff links the compiled logic
.model welstep_gates d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/ctrl/welstep_logic.vvp"] delay=100p

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* 500 kHz clock and 10 ns edges, each input through 1 kOhm. Code 0 is
* loaded at 1 us, 128 at 5 us and 255 at 9 us.
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.5u 0  {0.5u+edge} {vddl})
vmsb   msbs   0  pwl(0 0  4.5u 0  {4.5u+edge} {vddl})
vrest  rests  0  pwl(0 0  8.5u 0  {8.5u+edge} {vddl})
vload  loads  0  pulse(0 {vddl} 1u {edge} {edge} 1u 4u)
rclk   clks   clk    1k
rrst   rsts   rst_n  1k
rc7    msbs   code7  1k
rc6    rests  code6  1k
rc5    rests  code5  1k
rc4    rests  code4  1k
rc3    rests  code3  1k
rc2    rests  code2  1k
rc1    rests  code1  1k
rc0    rests  code0  1k
rload  loads  load   1k

* RANGE through 1 kOhm, loaded with each code. The 1 uA range unless a
* row sets range.
.param range = 0
vrange rangein 0      {range * vddl}
rrange rangein range  1k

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
  save i(vout)
  tran 20n 13u 0 200n
  meas tran i_zero avg i(vout) from=3.5u  to=4u
  meas tran i_mid  avg i(vout) from=7.5u  to=8u
  meas tran i_full avg i(vout) from=12.5u to=13u
  let zero_ua = i_zero * 1e6
  let mid_ua = i_mid * 1e6
  let fullscale_ua = i_full * 1e6
  print zero_ua mid_ua fullscale_ua
  rusage time
.endc
.end
