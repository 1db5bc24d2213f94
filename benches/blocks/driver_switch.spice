Driver steering a 32 uA group at output levels of 0.2, 1.0 and 2.0 V

* ============================================================================
* driver_switch.spice   Driver switch pair, latch and timing
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include $ROOT/build/xschem/welstep_driver.spice

.option num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------- supplies ---
* The group sources have their own supply, so vdda carries the drivers alone
vdda    vdda    0  {vdd}
vddl    vddl    0  {vddl}
varray  varray  0  {vdd}

* ------------------------------------------------------- group stand-in ---
* Two 16 uA cascoded halves with the drain area of 32 units, on a bench
* mirror fed from ideal sinks with 50 MOhm in parallel. The cascode bias is
* of the wide-swing kind, so the group current follows the corner.
.subckt group32 g vbp vbc varray
xs1   n1   vbp  varray  varray  sg13_hv_pmos  w=16u  l=4u  ng=8   m=1
xc1   g    vbc  n1      varray  sg13_hv_pmos  w=16u  l=1u  ng=16  m=1
xs2   n2   vbp  varray  varray  sg13_hv_pmos  w=16u  l=4u  ng=8   m=1
xc2   g    vbc  n2      varray  sg13_hv_pmos  w=16u  l=1u  ng=16  m=1
.ends group32

xbp   vbp  vbp  varray  varray  sg13_hv_pmos  w=16u  l=4u  ng=8  m=1
ibp   vbp  0    16u
rbp   vbp  0    50meg
xbs   nb   vbp  varray  varray  sg13_hv_pmos  w=16u  l=4u  ng=8  m=1
xbc   vbc  vbc  nb      varray  sg13_hv_pmos  w=4u   l=1u  ng=4  m=1
ibc   vbc  0    16u
rbc   vbc  0    50meg

* --------------------------------------------------------------- inputs ---
* Load 0, load 1, toggle d while le is low, two test-mode edges where d and
* le rise together, then a normal unload
vdsrc   dsrc   0  pwl(0 0  1u 0  1.0002u {vddl}  2.5u {vddl}  2.5002u 0  3u 0  3.0002u {vddl}
+                      3.5u {vddl}  3.5002u 0  4.5u 0  4.5002u {vddl}  5.5u {vddl}  5.5002u 0)
rd      dsrc   d   2k
vlesrc  lesrc  0  pwl(0 0  0.2u 0  0.2002u {vddl}  0.7u {vddl}  0.7002u 0
+                      1.5u 0  1.5002u {vddl}  2u {vddl}  2.0002u 0
+                      3.5u 0  3.5002u {vddl}  4u {vddl}  4.0002u 0
+                      4.5u 0  4.5002u {vddl}  5u {vddl}  5.0002u 0
+                      5.7u 0  5.7002u {vddl}  6u {vddl}  6.0002u 0)
rle     lesrc  le  2k

* ------------------------------------------------------------------ dut ---
xg1   g1  vbp  vbc  varray  group32
xg2   g2  vbp  vbc  varray  group32
xg3   g3  vbp  vbc  varray  group32
xd1   g1  o1   d    le  0  vdda  vdda  vddl  0  welstep_driver
xd2   g2  o2   d    le  0  vdda  vdda  vddl  0  welstep_driver
xd3   g3  o3   d    le  0  vdda  vdda  vddl  0  welstep_driver

* ----------------------------------------------------------- wire loads ---
* As estimated for the segment groups and the logic lines at the top level
xwg1  g1  0   cparasitic  C=100f
xwg2  g2  0   cparasitic  C=100f
xwg3  g3  0   cparasitic  C=100f
xwd   d   0   cparasitic  C=40f
xwle  le  0   cparasitic  C=40f

* ---------------------------------------------------------- output pins ---
ro1   o1  p1  100
ro2   o2  p2  100
ro3   o3  p3  100
vo1   p1  0   0.2
vo2   p2  0   1.0
vo3   p3  0   2.0

.control
  save v(g1) v(g2) v(g3) v(o3) v(le) v(vdda) v(vddl) i(vo1) i(vo2) i(vo3) i(vdda) i(vddl)
  tran 0.5n 7u

  * settled levels
  meas tran i_on_1   avg i(vo1)   from=2.3u to=2.45u
  meas tran i_on_2   avg i(vo2)   from=2.3u to=2.45u
  meas tran i_on_3   avg i(vo3)   from=2.3u to=2.45u
  meas tran i_off_1  avg i(vo1)   from=6.5u to=6.9u
  meas tran i_off_2  avg i(vo2)   from=6.5u to=6.9u
  meas tran i_off_3  avg i(vo3)   from=6.5u to=6.9u
  meas tran g_on_1   avg v(g1)    from=2.3u to=2.45u
  meas tran g_on_2   avg v(g2)    from=2.3u to=2.45u
  meas tran g_on_3   avg v(g3)    from=2.3u to=2.45u
  meas tran g_dump   avg v(g3)    from=6.5u to=6.9u
  meas tran out_3    avg v(o3)    from=2.3u to=2.45u
  meas tran vdd_now  avg v(vdda)  from=2.3u to=2.45u
  let drop_20_mv = (g_on_3 - out_3) * 1e3
  let g_max      = max(max(g_on_1, g_on_2), max(g_on_3, g_dump))
  let headroom_v = vdd_now - g_max

  * latch holds while d toggles
  meas tran hold_hi  max i(vo2)  from=2.45u to=3.45u
  meas tran hold_lo  min i(vo2)  from=2.45u to=3.45u
  let hold_na = (hold_hi - hold_lo) * 1e9

  * le to half the output step, output at 1.0 V
  meas tran vddl_now avg v(vddl) from=0 to=1u
  let le_half = vddl_now / 2
  let i_half  = i_on_2 / 2
  meas tran t_on     trig v(le) val=$&le_half rise=2 targ i(vo2) val=$&i_half rise=1
  meas tran t_off_tm trig v(le) val=$&le_half rise=3 targ i(vo2) val=$&i_half fall=1
  meas tran t_on_tm  trig v(le) val=$&le_half rise=4 targ i(vo2) val=$&i_half rise=2
  meas tran t_off    trig v(le) val=$&le_half rise=5 targ i(vo2) val=$&i_half fall=2
  let delay_ns = max(max(t_on, t_off), max(t_on_tm, t_off_tm)) * 1e9

  * group node and output charge at every edge
  * An open group node would charge at about 0.3 V/ns, so any rise of g above
  * both settled levels is counted. The charge is taken against an ideal
  * step at the le edge.
  let g_over_mv = 0
  let kick_fc   = 0
  foreach edge 1.5e-6 3.5e-6 4.5e-6 5.7e-6
    let t_a = $edge
    let t_b = $edge + 200e-9
    let t_p = $edge - 10e-9
    foreach n 1 2 3
      meas tran g_before find  v(g$n)  at=$&t_p
      meas tran g_after  find  v(g$n)  at=$&t_b
      meas tran g_peak   max   v(g$n)  from=$&t_a to=$&t_b
      meas tran i_after  find  i(vo$n) at=$&t_b
      meas tran q_edge   integ i(vo$n) from=$&t_a to=$&t_b
      let over      = (g_peak - max(g_before, g_after)) * 1e3
      let q         = abs(q_edge - i_after * 200e-9) * 1e15
      let g_over_mv = max(g_over_mv, over)
      let kick_fc   = max(kick_fc, q)
    end
  end

  * idle current per driver
  meas tran ia_on   avg i(vdda)  from=2.3u to=2.45u
  meas tran il_on   avg i(vddl)  from=2.3u to=2.45u
  meas tran ia_off  avg i(vdda)  from=6.5u to=6.9u
  meas tran il_off  avg i(vddl)  from=6.5u to=6.9u
  let idle_na = max(max(abs(ia_on), abs(ia_off)), max(abs(il_on), abs(il_off))) / 3 * 1e9

  * report
  let on_02_ua  = i_on_1 * 1e6
  let on_10_ua  = i_on_2 * 1e6
  let on_20_ua  = i_on_3 * 1e6
  let off_02_na = abs(i_off_1) * 1e9
  let off_10_na = abs(i_off_2) * 1e9
  let off_20_na = abs(i_off_3) * 1e9
  echo "on_02_ua = $&on_02_ua"
  echo "on_10_ua = $&on_10_ua"
  echo "on_20_ua = $&on_20_ua"
  echo "off_02_na = $&off_02_na"
  echo "off_10_na = $&off_10_na"
  echo "off_20_na = $&off_20_na"
  echo "drop_20_mv = $&drop_20_mv"
  echo "g_on_02_v = $&g_on_1"
  echo "g_on_10_v = $&g_on_2"
  echo "g_on_20_v = $&g_on_3"
  echo "g_dump_v = $&g_dump"
  echo "headroom_v = $&headroom_v"
  echo "hold_na = $&hold_na"
  echo "delay_ns = $&delay_ns"
  echo "g_over_mv = $&g_over_mv"
  echo "kick_fc = $&kick_fc"
  echo "idle_na = $&idle_na"
.endc
.end
