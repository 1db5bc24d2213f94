Welstep test mode, trip-code search against VTHR

* ============================================================================
* trip.spice   Calibration codes at the sense node, then the search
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
* Test mode throughout. Code 48 is loaded at 0.5 us and read at 13.7 us,
* code 208 at 13.8 us and read at 26.9 us. The bus switch is closed outside
* a search, so the sense node carries the 100 pF of ATB, and its time
* constant is 1.17 us at tt and about 1.3 us at the slow corner, not the
* 0.16 us of IOUT alone. Each read waits 10 of them. START rises at 22.5 us,
* the first trial is loaded at 27 us, and START stays high for 6 us, so the
* search must ignore it after its first edge. Inputs through 1 kOhm with
* 10 ns edges
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.2u 0  {0.2u+edge} {vddl})
vtest  tests  0  {vddl}
vc7    c7s    0  pwl(0 0  13.6u 0  {13.6u+edge} {vddl})
vc6    c6s    0  pwl(0 0  13.6u 0  {13.6u+edge} {vddl})
vc5    c5s    0  pwl(0 {vddl}  13.6u {vddl}  {13.6u+edge} 0)
vc4    c4s    0  pwl(0 {vddl})
vload  loads  0  pwl(0 0  0.5u 0  {0.5u+edge} {vddl}  1.5u {vddl}  {1.5u+edge} 0
+                    13.8u 0  {13.8u+edge} {vddl}  14.8u {vddl}  {14.8u+edge} 0)
vstart starts 0  pwl(0 0  22.5u 0  {22.5u+edge} {vddl}  28.5u {vddl}  {28.5u+edge} 0)
rclk   clks   clk    1k
rrst   rsts   rst_n  1k
rtest  tests  test   1k
rc7    c7s    code7  1k
rc6    c6s    code6  1k
rc5    c5s    code5  1k
rc4    c4s    code4  1k
rc3    code3  0      1k
rc2    code2  0      1k
rc1    code1  0      1k
rc0    code0  0      1k
rrange range  0      1k
rload  loads  load   1k
rstart starts start  1k
rtrim3 trim3  0      1k
rtrim2 trim2  0      1k
rtrim1 trim1  0      1k
rtrim0 trim0  0      1k
csdo   sdo    0      1p
cdone  done   0      1p

* ----------------------------------------------------------------- tester ---
* Threshold through 1 kOhm. ATB carries 100 pF of bus and cable and a
* 10 MOhm meter, and IOUT only its 20 pF.
vthrs  thrs   0      {vthr}
rthr   thrs   vthr   1k
catb   atb    0      100p
ratb   atb    0      10meg
ciout  iout   0      20p

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+     range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0  welstep_cosim

* --------------------------------------------------------------- power-up ---
* The RANGE latch starts in the 1 uA range, where the detector leaves it at
* power-up. With VDDL present at the operating point it can settle either
* way, and the first load then becomes a range change of about 5 us.
.ic v(xdut.xcore.xmode.dl)=0

.control
  set wr_singlescale
  set wr_vecnames
  save v(clk) v(sdo) v(done) v(vthr) v(vddl) v(xdut.xcore.sense)
  tran 20n 59.5u 0 200n
  meas tran volts_low  find v(xdut.xcore.sense) at=13.7u
  meas tran volts_high find v(xdut.xcore.sense) at=26.9u
  meas tran threshold  avg  v(vthr) from=27u to=59u
  meas tran supply     find v(vddl) at=1u
  echo "code_low = 48" > calib.txt
  echo "volts_low = $&volts_low" >> calib.txt
  echo "code_high = 208" >> calib.txt
  echo "volts_high = $&volts_high" >> calib.txt
  echo "threshold = $&threshold" >> calib.txt
  echo "logic_supply = $&supply" >> calib.txt
  linearize v(clk) v(sdo) v(done)
  wrdata trip_wave.txt v(clk) v(sdo) v(done)
  rusage time
.endc
.end
