Welstep whole circuit, the segments added one at a time

* ============================================================================
* codes_segments.spice   Segment code walk through CODE and LOAD
* ============================================================================

.include $ROOT/spice/welstep.spice
.include $ROOT/benches/welstep_cosim.spice

* ------------------------------------------------------------------ logic ---
* The card stays in the deck, so that signoff links the compiled logic
.model welstep_gates d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/ctrl/welstep_logic.vvp"] delay=100p

* -------------------------------------------------------------- simulator ---
* The trapezoidal rule leaves each step ringing from point to point in the
* current of vout, which the short windows would average into the code, so
* this bench integrates with gear.
.option method=gear

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* One code a microsecond from 1 us: 32 to 224 add one segment at a time,
* and 255 comes last. Each code is set at the start of its slot, loaded
* from 0.1 to 0.3 us into it, and read from 0.45 to 0.95 us. Inputs through
* 1 kOhm with 10 ns edges
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.5u 0  {0.5u+edge} {vddl})
vload  loads  0  pulse(0 {vddl} 1.1u {edge} {edge} 0.2u 1u 8)
vc7    c7s    0  pwl(0 0  4u 0  {4u+edge} {vddl})
vc6    c6s    0  pwl(0 0  2u 0  {2u+edge} {vddl}  4u {vddl}  {4u+edge} 0
+                    6u 0  {6u+edge} {vddl})
vc5    c5s    0  pwl(0 0  1u 0  {1u+edge} {vddl}  2u {vddl}  {2u+edge} 0
+                    3u 0  {3u+edge} {vddl}  4u {vddl}  {4u+edge} 0
+                    5u 0  {5u+edge} {vddl}  6u {vddl}  {6u+edge} 0
+                    7u 0  {7u+edge} {vddl})
vc4    c4s    0  pwl(0 0  8u 0  {8u+edge} {vddl})
vc3    c3s    0  pwl(0 0  8u 0  {8u+edge} {vddl})
vc2    c2s    0  pwl(0 0  8u 0  {8u+edge} {vddl})
vc1    c1s    0  pwl(0 0  8u 0  {8u+edge} {vddl})
vc0    c0s    0  pwl(0 0  8u 0  {8u+edge} {vddl})
rclk   clks   clk    1k
rrst   rsts   rst_n  1k
rc7    c7s    code7  1k
rc6    c6s    code6  1k
rc5    c5s    code5  1k
rc4    c4s    code4  1k
rc3    c3s    code3  1k
rc2    c2s    code2  1k
rc1    c1s    code1  1k
rc0    c0s    code0  1k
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
  save i(vout)
  tran 20n 9u 0 200n
  meas tran i_32  avg i(vout) from=1.45u  to=1.95u
  meas tran i_64  avg i(vout) from=2.45u  to=2.95u
  meas tran i_96  avg i(vout) from=3.45u  to=3.95u
  meas tran i_128 avg i(vout) from=4.45u  to=4.95u
  meas tran i_160 avg i(vout) from=5.45u  to=5.95u
  meas tran i_192 avg i(vout) from=6.45u  to=6.95u
  meas tran i_224 avg i(vout) from=7.45u  to=7.95u
  meas tran i_255 avg i(vout) from=8.45u  to=8.95u

  * errors against code times full scale over 255
  compose codes values 32 64 96 128 160 192 224 255
  compose currents values $&i_32 $&i_64 $&i_96 $&i_128 $&i_160 $&i_192 $&i_224 $&i_255
  let lsb = i_255 / 255
  let errors = (currents - codes * lsb) / lsb
  let walk_lsb = vecmax(abs(errors))
  let fullscale_ua = i_255 * 1e6
  print errors
  print fullscale_ua walk_lsb
  rusage time
.endc
.end
