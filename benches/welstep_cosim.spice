* ============================================================================
* welstep_cosim.spice   Bench view of Welstep with the logic in Icarus
* ============================================================================

* Subckt welstep_cosim has the pins of welstep, with welstep_ctrl's gate-level
* netlist run in Icarus through d_cosim in place of its kit cells. Benches
* include it after spice/welstep.spice. It is not part of the delivered IP.

* ------------------------------------------------------ co-simulated logic ---
* Every bench that uses it defines the model welstep_gates, because signoff
* links the compiled file only from a card in the deck itself. Kit cells
* stay on transistors where the logic meets the core, so every analog block
* sees a real driver and a real load.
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

* ------------------------------------------------------------- bench view ---
.subckt welstep_cosim iout iref vthr atb code7 code6 code5 code4 code3 code2 code1 code0
+ range load trim3 trim2 trim1 trim0 test start clk rst_n sdo done vdda vddl vss

xcore  iout iref vthr atb trim3 trim2 trim1 trim0 test atb_en
+      d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp vdda vddl vss  welstep_core
xlogic clk rst_n test start load code7 code6 code5 code4 code3 code2 code1 code0
+      range comp d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le sdo done atb_en
+      vddl vss  welstep_logic
xwires d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 drange le comp atb_en vss
+      welstep_logic_wires

.ends welstep_cosim
