Welstep untrimmed DNL and INL from the group currents

* ============================================================================
* dnl.spice   Group currents at 1.0 V for every code
* ============================================================================

.include $ROOT/spice/welstep.spice

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Point 0 loads code 0, and point k + 1 turns groups 0 to k on, so each
* point flips one driver and a group's current is the step from the point
* before. Every code is then a sum of group currents, because the output
* is held at 1.0 V and the dump at VSS, so no group sees another's switch
* state. A sweep that turned each group on alone flipped two drivers at
* every point and took 1.8 times as long (design notes, note 50). Each bit
* reaches its pin through 1 kOhm, and the latches stay transparent.
vgroup group 0  0
bb0  b0  0  v = {vddl} * u(v(group) - 0.5)
bb1  b1  0  v = {vddl} * u(v(group) - 1.5)
bb2  b2  0  v = {vddl} * u(v(group) - 2.5)
bb3  b3  0  v = {vddl} * u(v(group) - 3.5)
bb4  b4  0  v = {vddl} * u(v(group) - 4.5)
bt1  t1  0  v = {vddl} * u(v(group) - 5.5)
bt2  t2  0  v = {vddl} * u(v(group) - 6.5)
bt3  t3  0  v = {vddl} * u(v(group) - 7.5)
bt4  t4  0  v = {vddl} * u(v(group) - 8.5)
bt5  t5  0  v = {vddl} * u(v(group) - 9.5)
bt6  t6  0  v = {vddl} * u(v(group) - 10.5)
bt7  t7  0  v = {vddl} * u(v(group) - 11.5)
rd0  b0  d0   1k
rd1  b1  d1   1k
rd2  b2  d2   1k
rd3  b3  d3   1k
rd4  b4  d4   1k
rd5  t1  d5   1k
rd6  t2  d6   1k
rd7  t3  d7   1k
rd8  t4  d8   1k
rd9  t5  d9   1k
rd10 t6  d10  1k
rd11 t7  d11  1k
vle  lein 0  {vddl}
rle  lein  lenable  1k

* RANGE through 1 kOhm, latched with the code. The 1 uA range unless a
* row sets range.
.param range = 0
vrange rangein 0  {range * vddl}
rdrange rangein drange 1k

* Trim at code 0, test mode off
rtrim3 trim3 0  1k
rtrim2 trim2 0  1k
rtrim1 trim1 0  1k
rtrim0 trim0 0  1k
rtest  test  0  1k
ratben atb_en 0 1k
vthr   vthr  0  1.0
ratb   atb   0  1meg

* ------------------------------------------------------------------- load ---
vout  iout  0  1.0

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+     d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange lenable comp vdda vddl 0  welstep_core
ccomp comp 0 5f

.control
  set wr_singlescale
  set wr_vecnames
  dc vgroup 0 12 1
  wrdata groups.txt i(vout)
  rusage time
.endc
.end
