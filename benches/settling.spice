Welstep output settling into 5 kOhm and 20 pF

* ============================================================================
* settling.spice   Full-scale, major and 31-to-32 steps
* ============================================================================

.include $ROOT/spice/welstep.spice

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* le rises every 4 us and loads 255 at 4 us, 127 at 8 us, 128 at 12 us, 31
* at 16 us and 32 at 20 us. Each code is set up 1.5 us ahead of its le edge,
* through 1 kOhm with 2 ns edges.
.param edge = 2n
vbin  bins  0  pwl(0 0  2.5u 0  {2.5u+edge} {vddl}  10.5u {vddl}  {10.5u+edge} 0
+                  14.5u 0  {14.5u+edge} {vddl}  18.5u {vddl}  {18.5u+edge} 0)
vt1   t1s   0  pwl(0 0  2.5u 0  {2.5u+edge} {vddl}  14.5u {vddl}  {14.5u+edge} 0
+                  18.5u 0  {18.5u+edge} {vddl})
vt3   t3s   0  pwl(0 0  2.5u 0  {2.5u+edge} {vddl}  14.5u {vddl}  {14.5u+edge} 0)
vt4   t4s   0  pwl(0 0  2.5u 0  {2.5u+edge} {vddl}  6.5u {vddl}  {6.5u+edge} 0
+                  10.5u 0  {10.5u+edge} {vddl}  14.5u {vddl}  {14.5u+edge} 0)
vthi  this  0  pwl(0 0  2.5u 0  {2.5u+edge} {vddl}  6.5u {vddl}  {6.5u+edge} 0)
vle   les   0  pulse(0 {vddl} 0 {edge} {edge} 1u 4u)
rd0  bins  d0   1k
rd1  bins  d1   1k
rd2  bins  d2   1k
rd3  bins  d3   1k
rd4  bins  d4   1k
rd5  t1s   d5   1k
rd6  t3s   d6   1k
rd7  t3s   d7   1k
rd8  t4s   d8   1k
rd9  this  d9   1k
rd10 this  d10  1k
rd11 this  d11  1k
rle  les  lenable  1k
rdrange drange 0  1k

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

* --------------------------------------------------------------- power-up ---
* The RANGE latch starts in the 1 uA range, where the detector leaves it at
* power-up. With VDDL present at the operating point it can settle either
* way, and the first load then becomes a range change of about 5 us.
.ic v(xdut.xmode.dl)=0

.control
  set wr_singlescale
  set wr_vecnames
  save v(iout) v(lenable)
  tran 5n 24u
  wrdata settling.txt v(iout) v(lenable)
  rusage time
.endc
.end
