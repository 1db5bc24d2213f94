Welstep output held after TEST falls inside a search

* ============================================================================
* test_drop.spice   TEST dropped inside an le pulse, then a reload
* ============================================================================

.include $ROOT/spice/welstep.spice

* -------------------------------------------------------------- simulator ---
* This bench places welstep itself, with welstep_ctrl on the kit's cells,
* because the race between le and the d lines at a TEST edge needs real
* gate delays. With the default charge tolerance the kit's flip-flops pass
* data straight through on one clock edge, with no error message, so the
* charge tolerance is tightened. trtol=3 keeps the time step from
* collapsing at a clock edge.
.option chgtol=1e-16 trtol=3

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Test mode, code 255 on the bus and LOAD low. START rises at 0.3 us, the
* search loads its first trial, code 128, at 5 us, and the sensed voltage
* at 5.4 us sets the code scale. TEST falls at 5.5 us, inside that le pulse,
* and rises again at 6.1 us. The drivers must then hold code 0 (read from
* 6.5 to 7.05 us) although the bus changes to code 100 at 6.3 us, until
* code 100 is loaded at 7.1 us (read at 7.9 us). Inputs through 1 kOhm with
* 10 ns edges
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.2u 0  {0.2u+edge} {vddl})
vtest  tests  0  pwl(0 {vddl}  5.5u {vddl}  {5.5u+edge} 0  6.1u 0  {6.1u+edge} {vddl})
vhigh  highs  0  pwl(0 {vddl}  6.3u {vddl}  {6.3u+edge} 0)
vmid   mids   0  {vddl}
vload  loads  0  pwl(0 0  7.1u 0  {7.1u+edge} {vddl}  7.6u {vddl}  {7.6u+edge} 0)
vstart starts 0  pwl(0 0  0.3u 0  {0.3u+edge} {vddl}  2.3u {vddl}  {2.3u+edge} 0)
rclk   clks   clk    1k
rrst   rsts   rst_n  1k
rtest  tests  test   1k
* Code 100 is 0110 0100
rc7    highs  code7  1k
rc6    mids   code6  1k
rc5    mids   code5  1k
rc4    highs  code4  1k
rc3    highs  code3  1k
rc2    mids   code2  1k
rc1    highs  code1  1k
rc0    highs  code0  1k
rrange range  0      1k
rload  loads  load   1k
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
* IOUT and ATB are left open, as test mode allows. Each read then settles
* within 0.2 us, and the bus switch, open during the search and closed
* after it, does not move the sensed voltage between the scale and the
* later reads.

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+     range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0
+     welstep

* --------------------------------------------------------------- power-up ---
* The RANGE latch starts in the 1 uA range, where the detector leaves it at
* power-up. With VDDL present at the operating point it can settle either
* way, and the first load then becomes a range change of about 5 us.
.ic v(xdut.xcore.xmode.dl)=0

.control
  save v(xdut.xcore.sense) v(xdut.le) v(test) v(clk) v(load)
  tran 20n 7.95u 0 200n
  meas tran volts_trial  find v(xdut.xcore.sense) at=5.4u
  meas tran le_at_drop   find v(xdut.le) at=5.49u
  meas tran held_high    max  v(xdut.xcore.sense) from=6.5u to=7.05u
  meas tran held_low     min  v(xdut.xcore.sense) from=6.5u to=7.05u
  meas tran volts_reload find v(xdut.xcore.sense) at=7.9u
  let high = abs(held_high)
  let low = abs(held_low)
  let held_codes = 128 * (high + low + abs(high - low)) / 2 / volts_trial
  let reload_code = 128 * volts_reload / volts_trial
  let reload_error_codes = abs(reload_code - 100)
  print le_at_drop held_codes reload_code reload_error_codes
  set wr_singlescale
  set wr_vecnames
  wrdata look_wave.txt v(xdut.xcore.sense) v(xdut.le) v(test) v(clk) v(load)
  rusage time
.endc
.end
