Welstep supply current in test mode with the clock running

* ============================================================================
* supply.spice   Current beyond the array during a search
* ============================================================================

.include $ROOT/spice/welstep.spice

* -------------------------------------------------------------- simulator ---
* This bench keeps the logic on transistors, because it alone counts the
* logic's own VDDL current. With the default charge tolerance the kit's
* flip-flops pass data straight through on one clock edge, with no error
* message, so the charge tolerance is tightened here.
.option chgtol=1e-16 trtol=3

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* START rises at 0.3 us, the search runs from 5 us, and the supplies are
* averaged over its first period, 5 to 7 us. TEST falls at 7.5 us, inside
* the second le pulse, and rises again at 8.5 us. The drivers must then
* hold code 0 (read at 10.4 us) until code 100 is loaded at 10.5 us (read at
* 13.4 us). Code 255, loaded at 13.5 us and read at 16 us, scales both
* reads. Inputs through 1 kOhm with 10 ns edges
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.2u 0  {0.2u+edge} {vddl})
vtest  tests  0  pwl(0 {vddl}  7.5u {vddl}  {7.5u+edge} 0  8.5u 0  {8.5u+edge} {vddl})
vhigh  highs  0  pwl(0 {vddl}  9.5u {vddl}  {9.5u+edge} 0  13u 0  {13u+edge} {vddl})
vmid   mids   0  {vddl}
vload  loads  0  pwl(0 0  10.5u 0  {10.5u+edge} {vddl}  11.5u {vddl}  {11.5u+edge} 0
+                    13.5u 0  {13.5u+edge} {vddl}  14.5u {vddl}  {14.5u+edge} 0)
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
* IOUT on its 20 pF. ATB carries the meter alone, so the sense node settles
* within 2 us.
ciout  iout   0      20p
ratb   atb    0      10meg

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+     load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0
+     welstep_transistor_logic

.control
  save i(vdda) i(vddl) v(xdut.xcore.sense) v(xdut.le) v(test) v(clk)
  tran 20n 16u 0 200n
  meas tran analog_avg   avg  i(vdda) from=5u to=7u
  meas tran logic_avg    avg  i(vddl) from=5u to=7u
  meas tran volts_held   find v(xdut.xcore.sense) at=10.4u
  meas tran volts_reload find v(xdut.xcore.sense) at=13.4u
  meas tran volts_full   find v(xdut.xcore.sense) at=16u
  let extra_ua = -(analog_avg + logic_avg) * 1e6 - 255
  let logic_ua = -logic_avg * 1e6
  let held_code = 255 * volts_held / volts_full
  let reload_code = 255 * volts_reload / volts_full
  let held_codes = abs(held_code)
  let reload_error_codes = abs(reload_code - 100)
  print extra_ua logic_ua held_code reload_code held_codes reload_error_codes
  set wr_singlescale
  set wr_vecnames
  wrdata look_wave.txt v(xdut.xcore.sense) v(xdut.le) v(test) v(clk) i(vddl)
  rusage time
.endc
.end
