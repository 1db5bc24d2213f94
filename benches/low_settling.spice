Welstep settling in the 125 nA range into 5 kOhm and 20 pF

* ============================================================================
* low_settling.spice   Full-scale, major and one-code steps, RANGE high
* ============================================================================

.include $ROOT/spice/welstep.spice

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* le is high at the operating point, so the low range and code 0 are
* latched from the start. It rises again every 1.25 us and loads 255 at
* 1.25 us, 127 at 2.5 us, 128 at 3.75 us, 0 at 5 us and 1 at 6.25 us. Each
* code is set up 0.4 us ahead of its le edge, through 1 kOhm with 2 ns
* edges.
.param edge = 2n
vb0   b0s   0  pwl(0 0  0.85u 0  {0.85u+edge} {vddl}  3.35u {vddl}  {3.35u+edge} 0
+                  5.85u 0  {5.85u+edge} {vddl})
vbin  bins  0  pwl(0 0  0.85u 0  {0.85u+edge} {vddl}  3.35u {vddl}  {3.35u+edge} 0)
vt1   t1s   0  pwl(0 0  0.85u 0  {0.85u+edge} {vddl}  4.6u {vddl}  {4.6u+edge} 0)
vt4   t4s   0  pwl(0 0  0.85u 0  {0.85u+edge} {vddl}  2.1u {vddl}  {2.1u+edge} 0
+                  3.35u 0  {3.35u+edge} {vddl}  4.6u {vddl}  {4.6u+edge} 0)
vthi  this  0  pwl(0 0  0.85u 0  {0.85u+edge} {vddl}  2.1u {vddl}  {2.1u+edge} 0)
vle   les   0  pulse({vddl} 0 0.5u {edge} {edge} {0.75u-2*edge} 1.25u)
rd0  b0s   d0   1k
rd1  bins  d1   1k
rd2  bins  d2   1k
rd3  bins  d3   1k
rd4  bins  d4   1k
rd5  t1s   d5   1k
rd6  t1s   d6   1k
rd7  t1s   d7   1k
rd8  t4s   d8   1k
rd9  this  d9   1k
rd10 this  d10  1k
rd11 this  d11  1k
rle  les  lenable  1k

* RANGE high throughout, latched with the first code
vrange rangein 0  {vddl}
rdrange rangein drange 1k

rtrim3 trim3 0  1k
rtrim2 trim2 0  1k
rtrim1 trim1 0  1k
rtrim0 trim0 0  1k
rtest  test  0  1k
ratben atb_en 0 1k
vthr   vthr  0  1.0
ratb   atb   0  1meg

* ------------------------------------------------------------------- load ---
rload iout  0  5k
cload iout  0  20p

* -------------------------------------------------------------------- dut ---
xdut  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+     d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange lenable comp vdda vddl 0  welstep_core
ccomp comp 0 5f

.control
  set wr_singlescale
  set wr_vecnames
  save v(iout) v(lenable)
  tran 5n 7.45u
  wrdata low_settling.txt v(iout) v(lenable)
  rusage time
.endc
.end
