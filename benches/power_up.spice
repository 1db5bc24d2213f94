Welstep power-up with VDDL absent, reset, first load and power-down

* ============================================================================
* power_up.spice   Supply sequence from VDDA alone to power-down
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
* VDDA ramps from 0 to 10 us with VDDL at 0, and its current is averaged
* from 15 to 20 us. VDDL ramps from 20 us over {ramp} with RST_N low, RST_N
* rises 5 us after the ramp and code 255, on the bus throughout, is loaded
* 10 us after it. IREF's sink is switched off and VDDL falls 20 us after
* the ramp, and the power-down current is averaged over the last 10 us.
.param edge = 10n
.param up = {20u + ramp}
.csparam ramp_length = {ramp}
vdda  vdda  0  pwl(0 0  10u {vdd})
vddl  vddl  0  pwl(0 0  20u 0  {up} {vddl}  {up+20u} {vddl}  {up+25u} 0)

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V,
* switched off with the power-down
vsink  sink  0  pwl(0 1  {up+20u} 1  {up+21u} 0)
bbench iref  0  i = v(sink) * 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Inputs at the VDDL level through 1 kOhm with 10 ns edges, as the chip's
* logic drives them. The clock is stopped, as normal mode allows.
vrstl  rstl   0  pwl(0 0  {up+5u} 0  {up+5u+edge} 1)
vloadl loadl  0  pwl(0 0  {up+10u} 0  {up+10u+edge} 1  {up+11u} 1  {up+11u+edge} 0)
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
* IOUT is held at 1.0 V in proportion to VDDA, as by a sensor bias divider
* on VDDA, so that no drain junction of the output switches is forward
* biased during the ramp
vout  iout  0  pwl(0 0  10u 1.0)

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+     range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0  welstep_cosim

.control
  save i(vout) i(vdda) i(vddl) v(vdda) v(vddl) v(xdut.xcore.sense) v(xdut.le)
  let up = 20e-6 + ramp_length
  let t_load = up + 9.9e-6
  let t_read = up + 15e-6
  let t_off = up + 20e-6
  let t_down = up + 50e-6
  let t_end = up + 60e-6
  tran 50n $&t_end 0 100n
  meas tran i_high   max i(vout) from=0      to=$&t_load
  meas tran i_low    min i(vout) from=0      to=$&t_load
  meas tran i_absent avg i(vdda) from=15u    to=20u
  meas tran i_full   avg i(vout) from=$&t_read to=$&t_off
  meas tran i_down   avg i(vdda) from=$&t_down to=$&t_end
  let high = abs(i_high)
  let low = abs(i_low)
  let peak_ua = (high + low + abs(high - low)) / 2 * 1e6
  let absent_extra_ua = -i_absent * 1e6 - 255
  let fullscale_ua = i_full * 1e6
  let down_ua = -i_down * 1e6
  print peak_ua absent_extra_ua fullscale_ua down_ua
  set wr_singlescale
  set wr_vecnames
  wrdata look_wave.txt i(vout) i(vdda) i(vddl) v(vdda) v(vddl) v(xdut.xcore.sense) v(xdut.le)

  * Output current in every 1 us window up to the first load. The pin's
  * switch gates kick up to 50 fC into IOUT as their shifters resolve near
  * 0.8 V of VDDA, which the peak above shows and the window average leaves
  * out.
  linearize i(vout)
  let step = time[1] - time[0]
  let window_ns = 20 * step * 1e9
  let last = floor(t_load / step)
  let first = last - 20
  let charge = integ(i(vout))
  let window_ua = (charge[20,$&last] - charge[0,$&first]) / 1u * 1e6
  let power_up_lsb = vecmax(abs(window_ua))
  print window_ns power_up_lsb
  rusage time
.endc
.end
