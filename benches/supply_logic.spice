Welstep logic on transistors during the first search period

* ============================================================================
* supply_logic.spice   welstep_ctrl alone with the clock and search running
* ============================================================================

.include $ROOT/spice/welstep.spice

* -------------------------------------------------------------- simulator ---
* With the default charge tolerance the kit's flip-flops pass data straight
* through on one clock edge, with no error message, so it is tightened here.
* trtol=3 keeps the time step from collapsing at a clock edge.
.option chgtol=1e-16 trtol=3

* --------------------------------------------------------------- supplies ---
vddl  vddl  0  {vddl}

* ----------------------------------------------------------------- inputs ---
* The clock, reset, START and bus of supply.spice. COMP falls at 5.75 us,
* where the whole circuit's comparator output falls once the first trial's
* sensed voltage passes VTHR.
.param edge = 10n
vclk   clks   0  pulse(0 {vddl} 1u {edge} {edge} {1u-edge} 2u)
vrst   rsts   0  pwl(0 0  0.2u 0  {0.2u+edge} {vddl})
vstart starts 0  pwl(0 0  0.3u 0  {0.3u+edge} {vddl}  2.3u {vddl}  {2.3u+edge} 0)
vcomp  comps  0  pwl(0 {vddl}  5.75u {vddl}  {5.75u+edge} 0)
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
rcomp  comps  comp   1k

* ------------------------------------------------------------------ loads ---
* The wires of the top level, and the bench loads of supply.spice
csdo   sdo    0      1p
cdone  done   0      1p
xwires d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange lenable comp atb_en 0  welstep_logic_wires

* -------------------------------------------------------------------- dut ---
xctrl  clk rst_n test start load code7 code6 code5 code4 code3 code2 code1 code0
+      range comp d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange lenable sdo done atb_en
+      vddl 0  welstep_ctrl

.control
  save i(vddl) v(lenable) v(d8) v(d4)
  tran 20n 7u 0 200n
  meas tran logic_avg avg i(vddl) from=5u to=7u
  let logic_ua = -logic_avg * 1e6
  print logic_ua
  set wr_singlescale
  set wr_vecnames
  wrdata supply_logic_wave.txt v(lenable) v(d8) v(d4) i(vddl)
  rusage time
.endc
.end
