* ============================================================================
* welstep.spice   Welstep top level with estimated wire loads
* ============================================================================

* ------------------------------------------------------------ analog core ---
* Every analog block and its wiring. The logic drives d0 to d11, drange
* and le.
.subckt welstep_core iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp vdda vddl vss

xdet   safe present vdda vddl vss  welstep_detect
xref   iref vbp vbc ibias trim3 trim2 trim1 trim0 test testh testhb
+      rangeh rangehb safe vdda vddl vss  welstep_ref
xmode  drange le rangeh rangehb safe vdda vddl vss  welstep_mode
xarray g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 vbp vbc vdda vss  welstep_array

xdrv0  g0   iout  d0   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv1  g1   iout  d1   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv2  g2   iout  d2   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv3  g3   iout  d3   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv4  g4   iout  d4   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv5  g5   iout  d5   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv6  g6   iout  d6   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv7  g7   iout  d7   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv8  g8   iout  d8   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv9  g9   iout  d9   le  safe  present  vdda  vddl  vss  welstep_driver
xdrv10 g10  iout  d10  le  safe  present  vdda  vddl  vss  welstep_driver
xdrv11 g11  iout  d11  le  safe  present  vdda  vddl  vss  welstep_driver

xtest  iout sense atb testh testhb atb_en safe vdda vddl vss  welstep_testpath
xcomp  vthr sense comp ibias testh testhb vdda vddl vss  welstep_comp

* ------------------------------------------------------------- wire loads ---
* Estimated from the floorplan
xwiref  iref   vss   cparasitic  C=150f
xwiout  iout   vss   cparasitic  C=300f
xwsense sense  vss   cparasitic  C=80f
xwibias ibias  vss   cparasitic  C=60f
xwtest  testh  vss   cparasitic  C=60f
xwtestb testhb vss   cparasitic  C=60f
xwsafe  safe   vss   cparasitic  C=150f
xwpres  present vss  cparasitic  C=150f
xwrng   rangeh  vss  cparasitic  C=100f
xwrngb  rangehb vss  cparasitic  C=100f

.ends welstep_core

* ---------------------------------------------------------- logic wiring ---
* Logic to the twelve drivers, routed along the array edge
.subckt welstep_logic_wires d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp
+ atb_en vss
xwd0    d0     vss   cparasitic  C=40f
xwd1    d1     vss   cparasitic  C=40f
xwd2    d2     vss   cparasitic  C=40f
xwd3    d3     vss   cparasitic  C=40f
xwd4    d4     vss   cparasitic  C=40f
xwd5    d5     vss   cparasitic  C=40f
xwd6    d6     vss   cparasitic  C=40f
xwd7    d7     vss   cparasitic  C=40f
xwd8    d8     vss   cparasitic  C=40f
xwd9    d9     vss   cparasitic  C=40f
xwd10   d10    vss   cparasitic  C=40f
xwd11   d11    vss   cparasitic  C=40f
xwdr    drange vss   cparasitic  C=40f
xwle    le     vss   cparasitic  C=120f
xwcomp  comp   vss   cparasitic  C=20f
xwatben atb_en vss   cparasitic  C=20f
.ends welstep_logic_wires

* ------------------------------------------------------ co-simulated logic ---
* The gate-level welstep_ctrl runs in Icarus through d_cosim. Every bench
* that uses it defines the model welstep_gates, because signoff links the
* compiled file only from a card in the deck itself. Kit cells stay on
* transistors where the logic meets the core, so every analog block sees a
* real driver and a real load.
.subckt welstep_logic clk rst_n test start load code7 code6 code5 code4 code3
+ code2 code1 code0 range comp d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le
+ sdo done atb_en vddl vss

* COMP drives eight inputs in the netlist (six a21oi_1, a nand3_1 and a
* nand3b_1). Eight a21oi_1 inputs stand in for them.
xrx0   comp_n  comp  vddl  vss   vddl  vss  sg13g2_a21oi_1
xrx1   rx1     comp  vddl  vss   vddl  vss  sg13g2_a21oi_1
xrx2   rx2     comp  vddl  vss   vddl  vss  sg13g2_a21oi_1
xrx3   rx3     comp  vddl  vss   vddl  vss  sg13g2_a21oi_1
xrx4   rx4     comp  vddl  vss   vddl  vss  sg13g2_a21oi_1
xrx5   rx5     comp  vddl  vss   vddl  vss  sg13g2_a21oi_1
xrx6   rx6     comp  vddl  vss   vddl  vss  sg13g2_a21oi_1
xrx7   rx7     comp  vddl  vss   vddl  vss  sg13g2_a21oi_1
xrxinv comp_rx comp_n  vddl  vss  sg13g2_inv_1

* ------------------------------------------------------------- bridges ---
* A single threshold at VDDL/2, because an unknown band lets a slow clock
* edge pass an x that the flip-flop models take as a second edge
ain  [clk rst_n test start load code7 code6 code5 code4 code3 code2 code1 code0 range
+    comp_rx]
+    [dclk drst_n dtest dstart dload dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+    drange_in dcomp]
+    welstep_logic_in
.model welstep_logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)

alogic [dclk drst_n dtest dstart dload dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0
+      drange_in dcomp]
+      [dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddrange dle dsdo ddone datb_en]
+      welstep_gates

aout [dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 ddrange dle dsdo ddone datb_en]
+    [ad11 ad10 ad9 ad8 ad7 ad6 ad5 ad4 ad3 ad2 ad1 ad0 adrange ale asdo adone aatb_en]
+    welstep_logic_out
.model welstep_logic_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2}
+      t_rise=50p t_fall=50p)

* ------------------------------------------------------------- drivers ---
* The unit drive of the netlist's own output cells
xbd0   d0      ad0      vddl  vss  sg13g2_buf_1
xbd1   d1      ad1      vddl  vss  sg13g2_buf_1
xbd2   d2      ad2      vddl  vss  sg13g2_buf_1
xbd3   d3      ad3      vddl  vss  sg13g2_buf_1
xbd4   d4      ad4      vddl  vss  sg13g2_buf_1
xbd5   d5      ad5      vddl  vss  sg13g2_buf_1
xbd6   d6      ad6      vddl  vss  sg13g2_buf_1
xbd7   d7      ad7      vddl  vss  sg13g2_buf_1
xbd8   d8      ad8      vddl  vss  sg13g2_buf_1
xbd9   d9      ad9      vddl  vss  sg13g2_buf_1
xbd10  d10     ad10     vddl  vss  sg13g2_buf_1
xbd11  d11     ad11     vddl  vss  sg13g2_buf_1
xbdr   drange  adrange  vddl  vss  sg13g2_buf_1
xble   le      ale      vddl  vss  sg13g2_buf_1
xbsdo  sdo     asdo     vddl  vss  sg13g2_buf_1
xbdone done    adone    vddl  vss  sg13g2_buf_1
xbatb  atb_en  aatb_en  vddl  vss  sg13g2_buf_1

.ends welstep_logic

* -------------------------------------------------------------- top level ---
.subckt welstep iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+ range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl vss

xcore  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+      d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp vdda vddl vss  welstep_core
xlogic clk rst_n test start load code7 code6 code5 code4 code3 code2 code1 code0
+      range comp d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le sdo done atb_en
+      vddl vss  welstep_logic
xwires d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp atb_en vss
+      welstep_logic_wires

.ends welstep

* ----------------------------------------------- top level, logic on cells ---
* The synthesised logic on transistors. The TEST-drop bench uses it, because
* the race between le and the d lines needs real gate delays.
.subckt welstep_transistor_logic iout iref vthr atb code7 code6 code5 code4 code3
+ code2 code1 code0 range load trim3 trim2 trim1 trim0 test start clk rst_n sdo
+ done vdda vddl vss

xcore  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+      d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp vdda vddl vss  welstep_core
xctrl  clk rst_n test start load code7 code6 code5 code4 code3 code2 code1 code0
+      range comp d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le sdo done atb_en
+      vddl vss  welstep_ctrl
xwires d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp atb_en vss
+      welstep_logic_wires

.ends welstep_transistor_logic
