Welstep with VDDL up and VDDA held at 0

* ============================================================================
* vddl_only.spice   Logic supply current with the analog supply down
* ============================================================================

.include $ROOT/spice/welstep.spice
.include $ROOT/benches/welstep_cosim.spice

* ------------------------------------------------------------------ logic ---
* The card stays in the deck, so that signoff links the compiled logic
.model welstep_gates d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/ctrl/welstep_logic.vvp"] delay=100p

* -------------------------------------------------------------- simulator ---
.option method=gear

* --------------------------------------------------------------- sequence ---
* VDDA is held at 0 by its supply. VDDL ramps from 0 to 5 us with RST_N
* low, RST_N rises at 8 us, code 255 is loaded at 10 us, and the VDDL
* current is averaged from 15 to 20 us.
.param edge = 10n
vdda  vdda  0  0
vddl  vddl  0  pwl(0 0  5u {vddl})

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Inputs at the VDDL level through 1 kOhm with 10 ns edges, clock stopped
vrstl  rstl   0  pwl(0 0  8u 0  {8u+edge} 1)
vloadl loadl  0  pwl(0 0  10u 0  {10u+edge} 1  11u 1  {11u+edge} 0)
brsts  rsts   0  v = v(vddl) * v(rstl)
bcode  codes  0  v = v(vddl)
bload  loads  0  v = v(vddl) * v(loadl)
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
rclk   clk    0      1k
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
* IOUT held at 1.0 V by the sensor's own bias, which back-powers VDDA
* through the drain junctions of the output switches
vout  iout  0  1.0

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+     range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0  welstep_cosim

.control
  save i(vout) i(vdda) i(vddl)
  tran 50n 20u 0 200n
  meas tran i_logic avg i(vddl) from=15u to=20u
  meas tran i_pin   avg i(vout) from=15u to=20u
  let vddl_ua = -i_logic * 1e6
  let back_ma = -i_pin * 1e3
  print vddl_ua back_ma
  rusage time
.endc
.end
