Welstep supply current in test mode with the clock running

* ============================================================================
* supply.spice   Whole circuit during the first search period
* ============================================================================

.include $ROOT/spice/welstep.spice
.include $ROOT/benches/welstep_cosim.spice

* ------------------------------------------------------------------ logic ---
* benches/supply.tcl links the compiled logic into the run folder, because
* ngspice lowers the case of this path
.model welstep_gates d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/ctrl/welstep_logic.vvp"] delay=100p

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Test mode throughout with code 255 on the bus and LOAD low. START rises
* at 0.3 us, the search loads its first trial at 5 us, and the supplies are
* averaged over that period, 5 to 7 us. Inputs through 1 kOhm with 10 ns
* edges
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.2u 0  {0.2u+edge} {vddl})
vstart starts 0  pwl(0 0  0.3u 0  {0.3u+edge} {vddl}  2.3u {vddl}  {2.3u+edge} 0)
vhigh  highs  0  {vddl}
rclk   clks   clk    1k
rrst   rsts   rst_n  1k
rtest  highs  test   1k
rc7    highs  code7  1k
rc6    highs  code6  1k
rc5    highs  code5  1k
rc4    highs  code4  1k
rc3    highs  code3  1k
rc2    highs  code2  1k
rc1    highs  code1  1k
rc0    highs  code0  1k
rrange range  0      1k
rload  load   0      1k
rstart starts start  1k
rtrim3 trim3  0      1k
rtrim2 trim2  0      1k
rtrim1 trim1  0      1k
rtrim0 trim0  0      1k
vthrs  thrs   0      1.0
rthr   thrs   vthr   1k
csdo   sdo    0      1p
cdone  done   0      1p

* ------------------------------------------------------------------ loads ---
ciout  iout   0      20p
ratb   atb    0      10meg

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+     range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0  welstep_cosim

* --------------------------------------------------------------- power-up ---
* The RANGE latch starts in the 1 uA range, where the detector leaves it at
* power-up. With VDDL present at the operating point it can settle either
* way, and the first load then becomes a range change of about 5 us.
.ic v(xdut.xcore.xmode.dl)=0

.control
  save i(vdda) i(vddl) v(xdut.comp) v(xdut.le) v(xdut.xcore.sense)
  tran 20n 7u 0 200n
  meas tran vdda_avg avg i(vdda) from=5u to=7u
  meas tran vddl_avg avg i(vddl) from=5u to=7u
  let vdda_ua = -vdda_avg * 1e6
  let vddl_ua = -vddl_avg * 1e6
  print vdda_ua vddl_ua
  set wr_singlescale
  set wr_vecnames
  wrdata supply_wave.txt v(xdut.comp) v(xdut.le) v(xdut.xcore.sense) i(vddl)
  rusage time
.endc
.end
