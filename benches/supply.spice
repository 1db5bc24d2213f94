Welstep supply current in test mode with the clock running

* ============================================================================
* supply.spice   Current beyond the array during a search
* ============================================================================

.include $ROOT/spice/welstep.spice

* -------------------------------------------------------------- simulator ---
* With the default charge tolerance the kit's flip-flops pass data straight
* through on one clock edge, with no error message. A tighter charge
* tolerance keeps them edge-triggered, and the tighter truncation tolerance
* keeps the time step from collapsing at the slow corner's clock edges.
.option chgtol=1e-16 trtol=3

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ------------------------------------------------------------------ logic ---
* Code 255 is loaded at 0.5 us and read on ATB at 8 us. START rises at
* 8.5 us, the search runs from 13 us, and the supplies are averaged over
* 15 to 23 us. TEST falls at 24 us, in the middle of the search, and rises
* again at 26 us. Code 100, loaded at 27 us, must then reach the output.
* Inputs through 1 kOhm with 10 ns edges
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.2u 0  {0.2u+edge} {vddl})
vtest  tests  0  pwl(0 {vddl}  24u {vddl}  {24u+edge} 0  26u 0  {26u+edge} {vddl})
vhigh  highs  0  pwl(0 {vddl}  26.5u {vddl}  {26.5u+edge} 0)
vmid   mids   0  {vddl}
vload  loads  0  pwl(0 0  0.5u 0  {0.5u+edge} {vddl}  1.5u {vddl}  {1.5u+edge} 0
+                    27u 0  {27u+edge} {vddl}  28u {vddl}  {28u+edge} 0)
vstart starts 0  pwl(0 0  8.5u 0  {8.5u+edge} {vddl}  10.5u {vddl}  {10.5u+edge} 0)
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
catb   atb    0      100p
ratb   atb    0      10meg
ciout  iout   0      20p
csdo   sdo    0      1p
cdone  done   0      1p

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+     load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0  welstep

.control
  save i(vdda) i(vddl) v(atb)
  tran 20n 35u
  meas tran analog_avg avg i(vdda) from=15u to=23u
  meas tran logic_avg  avg i(vddl) from=15u to=23u
  meas tran volts_full find v(atb) at=8u
  meas tran volts_reload find v(atb) at=35u
  let extra_ua = -(analog_avg + logic_avg) * 1e6 - 255
  let logic_ua = -logic_avg * 1e6
  let reload_code = 255 * volts_reload / volts_full
  print extra_ua logic_ua reload_code
  rusage time
.endc
.end
