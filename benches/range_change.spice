Welstep output after RANGE flips at code 255, into 5 kOhm and 20 pF

* ============================================================================
* range_change.spice   RANGE flipped through the latches at code 255
* ============================================================================

.include $ROOT/spice/welstep.spice

* --------------------------------------------------------------- supplies ---
vdda  vdda  0  {vdd}
vddl  vddl  0  {vddl}

* -------------------------------------------------------------- reference ---
* Bench sink of 10 uA with 1 GOhm of output resistance, down to 0.2 V
bbench iref  0  i = 10u * (1 - exp(-max(v(iref), 0) / 50m)) + v(iref) / 1g

* ----------------------------------------------------------------- inputs ---
* Code 255 throughout. le is high at the operating point, so code 255 and
* the range other than new_range are latched from the start, and it rises
* again at 1 us to take new_range. RANGE is set up 0.4 us ahead of that
* edge, through 1 kOhm with 2 ns edges. Each flip settles within about
* 5 us, so each runs 12 us after the edge, and the post checks that the
* output no longer moves over the last fifth of that.
.param new_range = 1
.param edge = 2n
.csparam stop_time = 13u
vcode  ones  0  {vddl}
vrange ranges 0  pwl(0 {(1 - new_range) * vddl}  0.6u {(1 - new_range) * vddl}
+                    {0.6u+edge} {new_range * vddl})
vle    les   0  pwl(0 {vddl}  0.5u {vddl}  {0.5u+edge} 0  1u 0  {1u+edge} {vddl}
+                   1.5u {vddl}  {1.5u+edge} 0)
rd0  ones d0   1k
rd1  ones d1   1k
rd2  ones d2   1k
rd3  ones d3   1k
rd4  ones d4   1k
rd5  ones d5   1k
rd6  ones d6   1k
rd7  ones d7   1k
rd8  ones d8   1k
rd9  ones d9   1k
rd10 ones d10  1k
rd11 ones d11  1k
rle  les     lenable  1k
rdrange ranges drange 1k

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

* A maximum step of 20 ns stalled the run on IREF just after the flip, with
* either integration method, and 5 ns doubles the run time, so the step is
* held to 10 ns.
.control
  set wr_singlescale
  set wr_vecnames
  save v(iout) v(lenable) v(xdut.vbp) v(xdut.vbc)
  tran 5n $&stop_time 0 10n
  wrdata range_change.txt v(iout) v(lenable) v(xdut.vbp) v(xdut.vbc)
  rusage time
.endc
.end
