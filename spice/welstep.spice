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

* -------------------------------------------------------------- top level ---
.subckt welstep iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+ range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl vss

xcore  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+      d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp vdda vddl vss  welstep_core
xctrl  clk rst_n test start load code7 code6 code5 code4 code3 code2 code1 code0
+      range comp d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le sdo done atb_en
+      vddl vss  welstep_ctrl
xwires d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp atb_en vss
+      welstep_logic_wires

.ends welstep
