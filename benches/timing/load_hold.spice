Welstep drivers latched by LOAD while CODE and RANGE change just after it

* ============================================================================
* load_hold.spice   Hold of CODE and RANGE after LOAD falls
* ============================================================================

* The shipped top level, with welstep_ctrl on the kit's cells and the logic's
* wire loads, so that the paths from the pins to d and to le have their real
* delays.
.include $ROOT/spice/welstep.spice

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* RST_N rises at 5 ns. Eight loads follow, one every 50 ns from 20 ns. Before
* each, CODE is set to 170 and RANGE high. LOAD is high for 20 ns, and then
* every CODE bit and RANGE change, to code 85 and RANGE low, a set delay after
* LOAD falls: 0, 0.2, 0.4, 0.6, 0.8, 1, 1.5 and 2 ns, between the midpoints
* of 1 ns edges. Code 170 and code 85 differ in every bit and in the number
* of segments. Inputs through 1 kOhm, TEST, START and CLK low.
.param edge = 1n
.param period = 50n
.func set(k) {20n + k * period}
.func fall(k) {set(k) + 26n}
.param hold0 = 0     hold1 = 0.2n  hold2 = 0.4n  hold3 = 0.6n
.param hold4 = 0.8n  hold5 = 1n    hold6 = 1.5n  hold7 = 2n

* One source for the upper CODE bits and RANGE (170 and 85 are 1010 1010
* and 0101 0101), one for the lower
vones  ones  0  pwl(0 0  {set(0)} 0  {set(0)+edge} {vddl}
+  {fall(0)+hold0-edge/2} {vddl} {fall(0)+hold0+edge/2} 0  {set(1)} 0  {set(1)+edge} {vddl}
+  {fall(1)+hold1-edge/2} {vddl} {fall(1)+hold1+edge/2} 0  {set(2)} 0  {set(2)+edge} {vddl}
+  {fall(2)+hold2-edge/2} {vddl} {fall(2)+hold2+edge/2} 0  {set(3)} 0  {set(3)+edge} {vddl}
+  {fall(3)+hold3-edge/2} {vddl} {fall(3)+hold3+edge/2} 0  {set(4)} 0  {set(4)+edge} {vddl}
+  {fall(4)+hold4-edge/2} {vddl} {fall(4)+hold4+edge/2} 0  {set(5)} 0  {set(5)+edge} {vddl}
+  {fall(5)+hold5-edge/2} {vddl} {fall(5)+hold5+edge/2} 0  {set(6)} 0  {set(6)+edge} {vddl}
+  {fall(6)+hold6-edge/2} {vddl} {fall(6)+hold6+edge/2} 0  {set(7)} 0  {set(7)+edge} {vddl}
+  {fall(7)+hold7-edge/2} {vddl} {fall(7)+hold7+edge/2} 0)
vzero  zeros 0  pwl(0 {vddl}  {set(0)} {vddl}  {set(0)+edge} 0
+  {fall(0)+hold0-edge/2} 0 {fall(0)+hold0+edge/2} {vddl}  {set(1)} {vddl}  {set(1)+edge} 0
+  {fall(1)+hold1-edge/2} 0 {fall(1)+hold1+edge/2} {vddl}  {set(2)} {vddl}  {set(2)+edge} 0
+  {fall(2)+hold2-edge/2} 0 {fall(2)+hold2+edge/2} {vddl}  {set(3)} {vddl}  {set(3)+edge} 0
+  {fall(3)+hold3-edge/2} 0 {fall(3)+hold3+edge/2} {vddl}  {set(4)} {vddl}  {set(4)+edge} 0
+  {fall(4)+hold4-edge/2} 0 {fall(4)+hold4+edge/2} {vddl}  {set(5)} {vddl}  {set(5)+edge} 0
+  {fall(5)+hold5-edge/2} 0 {fall(5)+hold5+edge/2} {vddl}  {set(6)} {vddl}  {set(6)+edge} 0
+  {fall(6)+hold6-edge/2} 0 {fall(6)+hold6+edge/2} {vddl}  {set(7)} {vddl}  {set(7)+edge} 0
+  {fall(7)+hold7-edge/2} 0 {fall(7)+hold7+edge/2} {vddl})
* LOAD rises 5 ns after CODE is set and its falling edge starts at fall(k)
* - edge/2, so that its midpoint is at fall(k)
vload  loads 0  pwl(0 0
+  {set(0)+5n} 0 {set(0)+5n+edge} {vddl} {fall(0)-edge/2} {vddl} {fall(0)+edge/2} 0
+  {set(1)+5n} 0 {set(1)+5n+edge} {vddl} {fall(1)-edge/2} {vddl} {fall(1)+edge/2} 0
+  {set(2)+5n} 0 {set(2)+5n+edge} {vddl} {fall(2)-edge/2} {vddl} {fall(2)+edge/2} 0
+  {set(3)+5n} 0 {set(3)+5n+edge} {vddl} {fall(3)-edge/2} {vddl} {fall(3)+edge/2} 0
+  {set(4)+5n} 0 {set(4)+5n+edge} {vddl} {fall(4)-edge/2} {vddl} {fall(4)+edge/2} 0
+  {set(5)+5n} 0 {set(5)+5n+edge} {vddl} {fall(5)-edge/2} {vddl} {fall(5)+edge/2} 0
+  {set(6)+5n} 0 {set(6)+5n+edge} {vddl} {fall(6)-edge/2} {vddl} {fall(6)+edge/2} 0
+  {set(7)+5n} 0 {set(7)+5n+edge} {vddl} {fall(7)-edge/2} {vddl} {fall(7)+edge/2} 0)
vrst   rsts  0  pwl(0 0  5n 0  {5n+edge} {vddl})

rrst   rsts   rst_n  1k
rload  loads  load   1k
rrange ones   range  1k
rc7    ones   code7  1k
rc6    zeros  code6  1k
rc5    ones   code5  1k
rc4    zeros  code4  1k
rc3    ones   code3  1k
rc2    zeros  code2  1k
rc1    ones   code1  1k
rc0    zeros  code0  1k
rclk   clk    0      1k
rtest  test   0      1k
rstart start  0      1k
rtrim3 trim3  0      1k
rtrim2 trim2  0      1k
rtrim1 trim1  0      1k
rtrim0 trim0  0      1k
vthr   vthr   0  1.0
catb   atb    0  100p
csdo   sdo    0  1p
cdone  done   0  1p

* ------------------------------------------------------------------- load ---
vout  iout  0  1.0

* -------------------------------------------------------------------- dut ---
* Pins in the order of xschem/welstep.sym
x1  iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+   range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl 0
+   welstep

* -------------------------------------------------------------- simulator ---
* The tightened charge tolerance of the TEST-drop bench, without which the
* kit's flip-flops pass data straight through on a clock edge, and the
* options of signoff's [spice] table, which this deck runs outside. Without
* the shunt the operating point at the slow corner was still gmin stepping
* after 14 minutes.
.option chgtol=1e-16 trtol=3 reltol=1e-4 rshunt=1e12 klu

* ---------------------------------------------------------------- figures ---
* Each load is read 19 ns after LOAD falls, on the storage node dl of the
* twelve driver latches and of the range latch. held_code_K is the code
* that load K left latched and held_range_K its range, to be 170 and 1.
* hold_ns is the shortest delay from which every later load held both, and
* wrong_loads counts the loads that did not.
.control
  tran 0.5n 420n
  let high = v(vddl)[0] / 2
  set k = 0
  repeat 8
    let read = 20n + $k * 50n + 45n
    let code = 0
    let weight = 1
    foreach bit x1.xcore.xdrv0.dl x1.xcore.xdrv1.dl x1.xcore.xdrv2.dl
+     x1.xcore.xdrv3.dl x1.xcore.xdrv4.dl
      meas tran level find v($bit) at=$&read
      let code = code + weight * (level gt high)
      let weight = weight * 2
    end
    foreach segment x1.xcore.xdrv5.dl x1.xcore.xdrv6.dl x1.xcore.xdrv7.dl
+     x1.xcore.xdrv8.dl x1.xcore.xdrv9.dl x1.xcore.xdrv10.dl x1.xcore.xdrv11.dl
      meas tran level find v($segment) at=$&read
      let code = code + 32 * (level gt high)
    end
    meas tran level find v(x1.xcore.xmode.dl) at=$&read
    let held_code_$k = code
    let held_range_$k = level gt high
    let next = $k + 1
    set k = "$&next"
  end
  let wrong_loads = 0
  let hold_ns = -1
  let reached = 0
  set k = 7
  repeat 8
    let delay = $k * 0.2
    if $k ge 6
      let delay = ($k - 3) * 0.5
    end
    if (held_code_$k eq 170) and (held_range_$k eq 1)
      if reached eq 0
        let hold_ns = delay
      end
    else
      let wrong_loads = wrong_loads + 1
      let reached = 1
    end
    let next = $k - 1
    set k = "$&next"
  end
  print held_code_0 held_code_1 held_code_2 held_code_3
  print held_code_4 held_code_5 held_code_6 held_code_7
  print held_range_0 held_range_1 held_range_2 held_range_3
  print held_range_4 held_range_5 held_range_6 held_range_7
  print wrong_loads hold_ns
  rusage time
.endc
.end
