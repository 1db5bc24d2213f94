* ============================================================================
* welstep_array.spice   Segmented array of 255 unit sources
* ============================================================================
* Written by scripts/array_netlist.tcl; edit the script, not this file.

.subckt welstep_array g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 vbp vbc vdda vss
* vss ties the substrate ring. No unit connects to it.

* -------------------------------------------------------------- B0, 1 unit ---
xu_b0_0   g0   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------- B1, 2 units ---
xu_b1_0   g1   vbp   vbc   vdda  welstep_unit
xu_b1_1   g1   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------- B2, 4 units ---
xu_b2_0   g2   vbp   vbc   vdda  welstep_unit
xu_b2_1   g2   vbp   vbc   vdda  welstep_unit
xu_b2_2   g2   vbp   vbc   vdda  welstep_unit
xu_b2_3   g2   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------- B3, 8 units ---
xu_b3_0   g3   vbp   vbc   vdda  welstep_unit
xu_b3_1   g3   vbp   vbc   vdda  welstep_unit
xu_b3_2   g3   vbp   vbc   vdda  welstep_unit
xu_b3_3   g3   vbp   vbc   vdda  welstep_unit
xu_b3_4   g3   vbp   vbc   vdda  welstep_unit
xu_b3_5   g3   vbp   vbc   vdda  welstep_unit
xu_b3_6   g3   vbp   vbc   vdda  welstep_unit
xu_b3_7   g3   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------ B4, 16 units ---
xu_b4_0   g4   vbp   vbc   vdda  welstep_unit
xu_b4_1   g4   vbp   vbc   vdda  welstep_unit
xu_b4_2   g4   vbp   vbc   vdda  welstep_unit
xu_b4_3   g4   vbp   vbc   vdda  welstep_unit
xu_b4_4   g4   vbp   vbc   vdda  welstep_unit
xu_b4_5   g4   vbp   vbc   vdda  welstep_unit
xu_b4_6   g4   vbp   vbc   vdda  welstep_unit
xu_b4_7   g4   vbp   vbc   vdda  welstep_unit
xu_b4_8   g4   vbp   vbc   vdda  welstep_unit
xu_b4_9   g4   vbp   vbc   vdda  welstep_unit
xu_b4_10  g4   vbp   vbc   vdda  welstep_unit
xu_b4_11  g4   vbp   vbc   vdda  welstep_unit
xu_b4_12  g4   vbp   vbc   vdda  welstep_unit
xu_b4_13  g4   vbp   vbc   vdda  welstep_unit
xu_b4_14  g4   vbp   vbc   vdda  welstep_unit
xu_b4_15  g4   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------ T1, 32 units ---
xu_t1_0   g5   vbp   vbc   vdda  welstep_unit
xu_t1_1   g5   vbp   vbc   vdda  welstep_unit
xu_t1_2   g5   vbp   vbc   vdda  welstep_unit
xu_t1_3   g5   vbp   vbc   vdda  welstep_unit
xu_t1_4   g5   vbp   vbc   vdda  welstep_unit
xu_t1_5   g5   vbp   vbc   vdda  welstep_unit
xu_t1_6   g5   vbp   vbc   vdda  welstep_unit
xu_t1_7   g5   vbp   vbc   vdda  welstep_unit
xu_t1_8   g5   vbp   vbc   vdda  welstep_unit
xu_t1_9   g5   vbp   vbc   vdda  welstep_unit
xu_t1_10  g5   vbp   vbc   vdda  welstep_unit
xu_t1_11  g5   vbp   vbc   vdda  welstep_unit
xu_t1_12  g5   vbp   vbc   vdda  welstep_unit
xu_t1_13  g5   vbp   vbc   vdda  welstep_unit
xu_t1_14  g5   vbp   vbc   vdda  welstep_unit
xu_t1_15  g5   vbp   vbc   vdda  welstep_unit
xu_t1_16  g5   vbp   vbc   vdda  welstep_unit
xu_t1_17  g5   vbp   vbc   vdda  welstep_unit
xu_t1_18  g5   vbp   vbc   vdda  welstep_unit
xu_t1_19  g5   vbp   vbc   vdda  welstep_unit
xu_t1_20  g5   vbp   vbc   vdda  welstep_unit
xu_t1_21  g5   vbp   vbc   vdda  welstep_unit
xu_t1_22  g5   vbp   vbc   vdda  welstep_unit
xu_t1_23  g5   vbp   vbc   vdda  welstep_unit
xu_t1_24  g5   vbp   vbc   vdda  welstep_unit
xu_t1_25  g5   vbp   vbc   vdda  welstep_unit
xu_t1_26  g5   vbp   vbc   vdda  welstep_unit
xu_t1_27  g5   vbp   vbc   vdda  welstep_unit
xu_t1_28  g5   vbp   vbc   vdda  welstep_unit
xu_t1_29  g5   vbp   vbc   vdda  welstep_unit
xu_t1_30  g5   vbp   vbc   vdda  welstep_unit
xu_t1_31  g5   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------ T2, 32 units ---
xu_t2_0   g6   vbp   vbc   vdda  welstep_unit
xu_t2_1   g6   vbp   vbc   vdda  welstep_unit
xu_t2_2   g6   vbp   vbc   vdda  welstep_unit
xu_t2_3   g6   vbp   vbc   vdda  welstep_unit
xu_t2_4   g6   vbp   vbc   vdda  welstep_unit
xu_t2_5   g6   vbp   vbc   vdda  welstep_unit
xu_t2_6   g6   vbp   vbc   vdda  welstep_unit
xu_t2_7   g6   vbp   vbc   vdda  welstep_unit
xu_t2_8   g6   vbp   vbc   vdda  welstep_unit
xu_t2_9   g6   vbp   vbc   vdda  welstep_unit
xu_t2_10  g6   vbp   vbc   vdda  welstep_unit
xu_t2_11  g6   vbp   vbc   vdda  welstep_unit
xu_t2_12  g6   vbp   vbc   vdda  welstep_unit
xu_t2_13  g6   vbp   vbc   vdda  welstep_unit
xu_t2_14  g6   vbp   vbc   vdda  welstep_unit
xu_t2_15  g6   vbp   vbc   vdda  welstep_unit
xu_t2_16  g6   vbp   vbc   vdda  welstep_unit
xu_t2_17  g6   vbp   vbc   vdda  welstep_unit
xu_t2_18  g6   vbp   vbc   vdda  welstep_unit
xu_t2_19  g6   vbp   vbc   vdda  welstep_unit
xu_t2_20  g6   vbp   vbc   vdda  welstep_unit
xu_t2_21  g6   vbp   vbc   vdda  welstep_unit
xu_t2_22  g6   vbp   vbc   vdda  welstep_unit
xu_t2_23  g6   vbp   vbc   vdda  welstep_unit
xu_t2_24  g6   vbp   vbc   vdda  welstep_unit
xu_t2_25  g6   vbp   vbc   vdda  welstep_unit
xu_t2_26  g6   vbp   vbc   vdda  welstep_unit
xu_t2_27  g6   vbp   vbc   vdda  welstep_unit
xu_t2_28  g6   vbp   vbc   vdda  welstep_unit
xu_t2_29  g6   vbp   vbc   vdda  welstep_unit
xu_t2_30  g6   vbp   vbc   vdda  welstep_unit
xu_t2_31  g6   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------ T3, 32 units ---
xu_t3_0   g7   vbp   vbc   vdda  welstep_unit
xu_t3_1   g7   vbp   vbc   vdda  welstep_unit
xu_t3_2   g7   vbp   vbc   vdda  welstep_unit
xu_t3_3   g7   vbp   vbc   vdda  welstep_unit
xu_t3_4   g7   vbp   vbc   vdda  welstep_unit
xu_t3_5   g7   vbp   vbc   vdda  welstep_unit
xu_t3_6   g7   vbp   vbc   vdda  welstep_unit
xu_t3_7   g7   vbp   vbc   vdda  welstep_unit
xu_t3_8   g7   vbp   vbc   vdda  welstep_unit
xu_t3_9   g7   vbp   vbc   vdda  welstep_unit
xu_t3_10  g7   vbp   vbc   vdda  welstep_unit
xu_t3_11  g7   vbp   vbc   vdda  welstep_unit
xu_t3_12  g7   vbp   vbc   vdda  welstep_unit
xu_t3_13  g7   vbp   vbc   vdda  welstep_unit
xu_t3_14  g7   vbp   vbc   vdda  welstep_unit
xu_t3_15  g7   vbp   vbc   vdda  welstep_unit
xu_t3_16  g7   vbp   vbc   vdda  welstep_unit
xu_t3_17  g7   vbp   vbc   vdda  welstep_unit
xu_t3_18  g7   vbp   vbc   vdda  welstep_unit
xu_t3_19  g7   vbp   vbc   vdda  welstep_unit
xu_t3_20  g7   vbp   vbc   vdda  welstep_unit
xu_t3_21  g7   vbp   vbc   vdda  welstep_unit
xu_t3_22  g7   vbp   vbc   vdda  welstep_unit
xu_t3_23  g7   vbp   vbc   vdda  welstep_unit
xu_t3_24  g7   vbp   vbc   vdda  welstep_unit
xu_t3_25  g7   vbp   vbc   vdda  welstep_unit
xu_t3_26  g7   vbp   vbc   vdda  welstep_unit
xu_t3_27  g7   vbp   vbc   vdda  welstep_unit
xu_t3_28  g7   vbp   vbc   vdda  welstep_unit
xu_t3_29  g7   vbp   vbc   vdda  welstep_unit
xu_t3_30  g7   vbp   vbc   vdda  welstep_unit
xu_t3_31  g7   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------ T4, 32 units ---
xu_t4_0   g8   vbp   vbc   vdda  welstep_unit
xu_t4_1   g8   vbp   vbc   vdda  welstep_unit
xu_t4_2   g8   vbp   vbc   vdda  welstep_unit
xu_t4_3   g8   vbp   vbc   vdda  welstep_unit
xu_t4_4   g8   vbp   vbc   vdda  welstep_unit
xu_t4_5   g8   vbp   vbc   vdda  welstep_unit
xu_t4_6   g8   vbp   vbc   vdda  welstep_unit
xu_t4_7   g8   vbp   vbc   vdda  welstep_unit
xu_t4_8   g8   vbp   vbc   vdda  welstep_unit
xu_t4_9   g8   vbp   vbc   vdda  welstep_unit
xu_t4_10  g8   vbp   vbc   vdda  welstep_unit
xu_t4_11  g8   vbp   vbc   vdda  welstep_unit
xu_t4_12  g8   vbp   vbc   vdda  welstep_unit
xu_t4_13  g8   vbp   vbc   vdda  welstep_unit
xu_t4_14  g8   vbp   vbc   vdda  welstep_unit
xu_t4_15  g8   vbp   vbc   vdda  welstep_unit
xu_t4_16  g8   vbp   vbc   vdda  welstep_unit
xu_t4_17  g8   vbp   vbc   vdda  welstep_unit
xu_t4_18  g8   vbp   vbc   vdda  welstep_unit
xu_t4_19  g8   vbp   vbc   vdda  welstep_unit
xu_t4_20  g8   vbp   vbc   vdda  welstep_unit
xu_t4_21  g8   vbp   vbc   vdda  welstep_unit
xu_t4_22  g8   vbp   vbc   vdda  welstep_unit
xu_t4_23  g8   vbp   vbc   vdda  welstep_unit
xu_t4_24  g8   vbp   vbc   vdda  welstep_unit
xu_t4_25  g8   vbp   vbc   vdda  welstep_unit
xu_t4_26  g8   vbp   vbc   vdda  welstep_unit
xu_t4_27  g8   vbp   vbc   vdda  welstep_unit
xu_t4_28  g8   vbp   vbc   vdda  welstep_unit
xu_t4_29  g8   vbp   vbc   vdda  welstep_unit
xu_t4_30  g8   vbp   vbc   vdda  welstep_unit
xu_t4_31  g8   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------ T5, 32 units ---
xu_t5_0   g9   vbp   vbc   vdda  welstep_unit
xu_t5_1   g9   vbp   vbc   vdda  welstep_unit
xu_t5_2   g9   vbp   vbc   vdda  welstep_unit
xu_t5_3   g9   vbp   vbc   vdda  welstep_unit
xu_t5_4   g9   vbp   vbc   vdda  welstep_unit
xu_t5_5   g9   vbp   vbc   vdda  welstep_unit
xu_t5_6   g9   vbp   vbc   vdda  welstep_unit
xu_t5_7   g9   vbp   vbc   vdda  welstep_unit
xu_t5_8   g9   vbp   vbc   vdda  welstep_unit
xu_t5_9   g9   vbp   vbc   vdda  welstep_unit
xu_t5_10  g9   vbp   vbc   vdda  welstep_unit
xu_t5_11  g9   vbp   vbc   vdda  welstep_unit
xu_t5_12  g9   vbp   vbc   vdda  welstep_unit
xu_t5_13  g9   vbp   vbc   vdda  welstep_unit
xu_t5_14  g9   vbp   vbc   vdda  welstep_unit
xu_t5_15  g9   vbp   vbc   vdda  welstep_unit
xu_t5_16  g9   vbp   vbc   vdda  welstep_unit
xu_t5_17  g9   vbp   vbc   vdda  welstep_unit
xu_t5_18  g9   vbp   vbc   vdda  welstep_unit
xu_t5_19  g9   vbp   vbc   vdda  welstep_unit
xu_t5_20  g9   vbp   vbc   vdda  welstep_unit
xu_t5_21  g9   vbp   vbc   vdda  welstep_unit
xu_t5_22  g9   vbp   vbc   vdda  welstep_unit
xu_t5_23  g9   vbp   vbc   vdda  welstep_unit
xu_t5_24  g9   vbp   vbc   vdda  welstep_unit
xu_t5_25  g9   vbp   vbc   vdda  welstep_unit
xu_t5_26  g9   vbp   vbc   vdda  welstep_unit
xu_t5_27  g9   vbp   vbc   vdda  welstep_unit
xu_t5_28  g9   vbp   vbc   vdda  welstep_unit
xu_t5_29  g9   vbp   vbc   vdda  welstep_unit
xu_t5_30  g9   vbp   vbc   vdda  welstep_unit
xu_t5_31  g9   vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------ T6, 32 units ---
xu_t6_0   g10  vbp   vbc   vdda  welstep_unit
xu_t6_1   g10  vbp   vbc   vdda  welstep_unit
xu_t6_2   g10  vbp   vbc   vdda  welstep_unit
xu_t6_3   g10  vbp   vbc   vdda  welstep_unit
xu_t6_4   g10  vbp   vbc   vdda  welstep_unit
xu_t6_5   g10  vbp   vbc   vdda  welstep_unit
xu_t6_6   g10  vbp   vbc   vdda  welstep_unit
xu_t6_7   g10  vbp   vbc   vdda  welstep_unit
xu_t6_8   g10  vbp   vbc   vdda  welstep_unit
xu_t6_9   g10  vbp   vbc   vdda  welstep_unit
xu_t6_10  g10  vbp   vbc   vdda  welstep_unit
xu_t6_11  g10  vbp   vbc   vdda  welstep_unit
xu_t6_12  g10  vbp   vbc   vdda  welstep_unit
xu_t6_13  g10  vbp   vbc   vdda  welstep_unit
xu_t6_14  g10  vbp   vbc   vdda  welstep_unit
xu_t6_15  g10  vbp   vbc   vdda  welstep_unit
xu_t6_16  g10  vbp   vbc   vdda  welstep_unit
xu_t6_17  g10  vbp   vbc   vdda  welstep_unit
xu_t6_18  g10  vbp   vbc   vdda  welstep_unit
xu_t6_19  g10  vbp   vbc   vdda  welstep_unit
xu_t6_20  g10  vbp   vbc   vdda  welstep_unit
xu_t6_21  g10  vbp   vbc   vdda  welstep_unit
xu_t6_22  g10  vbp   vbc   vdda  welstep_unit
xu_t6_23  g10  vbp   vbc   vdda  welstep_unit
xu_t6_24  g10  vbp   vbc   vdda  welstep_unit
xu_t6_25  g10  vbp   vbc   vdda  welstep_unit
xu_t6_26  g10  vbp   vbc   vdda  welstep_unit
xu_t6_27  g10  vbp   vbc   vdda  welstep_unit
xu_t6_28  g10  vbp   vbc   vdda  welstep_unit
xu_t6_29  g10  vbp   vbc   vdda  welstep_unit
xu_t6_30  g10  vbp   vbc   vdda  welstep_unit
xu_t6_31  g10  vbp   vbc   vdda  welstep_unit

* ------------------------------------------------------------ T7, 32 units ---
xu_t7_0   g11  vbp   vbc   vdda  welstep_unit
xu_t7_1   g11  vbp   vbc   vdda  welstep_unit
xu_t7_2   g11  vbp   vbc   vdda  welstep_unit
xu_t7_3   g11  vbp   vbc   vdda  welstep_unit
xu_t7_4   g11  vbp   vbc   vdda  welstep_unit
xu_t7_5   g11  vbp   vbc   vdda  welstep_unit
xu_t7_6   g11  vbp   vbc   vdda  welstep_unit
xu_t7_7   g11  vbp   vbc   vdda  welstep_unit
xu_t7_8   g11  vbp   vbc   vdda  welstep_unit
xu_t7_9   g11  vbp   vbc   vdda  welstep_unit
xu_t7_10  g11  vbp   vbc   vdda  welstep_unit
xu_t7_11  g11  vbp   vbc   vdda  welstep_unit
xu_t7_12  g11  vbp   vbc   vdda  welstep_unit
xu_t7_13  g11  vbp   vbc   vdda  welstep_unit
xu_t7_14  g11  vbp   vbc   vdda  welstep_unit
xu_t7_15  g11  vbp   vbc   vdda  welstep_unit
xu_t7_16  g11  vbp   vbc   vdda  welstep_unit
xu_t7_17  g11  vbp   vbc   vdda  welstep_unit
xu_t7_18  g11  vbp   vbc   vdda  welstep_unit
xu_t7_19  g11  vbp   vbc   vdda  welstep_unit
xu_t7_20  g11  vbp   vbc   vdda  welstep_unit
xu_t7_21  g11  vbp   vbc   vdda  welstep_unit
xu_t7_22  g11  vbp   vbc   vdda  welstep_unit
xu_t7_23  g11  vbp   vbc   vdda  welstep_unit
xu_t7_24  g11  vbp   vbc   vdda  welstep_unit
xu_t7_25  g11  vbp   vbc   vdda  welstep_unit
xu_t7_26  g11  vbp   vbc   vdda  welstep_unit
xu_t7_27  g11  vbp   vbc   vdda  welstep_unit
xu_t7_28  g11  vbp   vbc   vdda  welstep_unit
xu_t7_29  g11  vbp   vbc   vdda  welstep_unit
xu_t7_30  g11  vbp   vbc   vdda  welstep_unit
xu_t7_31  g11  vbp   vbc   vdda  welstep_unit

* ----------------------------------------------------------------- dummies ---
* Off, drains on vdda, so edge units see the same neighbours
xdummy_0   vdda  vdda  vdda  vdda  welstep_unit
xdummy_1   vdda  vdda  vdda  vdda  welstep_unit
xdummy_2   vdda  vdda  vdda  vdda  welstep_unit
xdummy_3   vdda  vdda  vdda  vdda  welstep_unit
xdummy_4   vdda  vdda  vdda  vdda  welstep_unit
xdummy_5   vdda  vdda  vdda  vdda  welstep_unit
xdummy_6   vdda  vdda  vdda  vdda  welstep_unit
xdummy_7   vdda  vdda  vdda  vdda  welstep_unit
xdummy_8   vdda  vdda  vdda  vdda  welstep_unit
xdummy_9   vdda  vdda  vdda  vdda  welstep_unit
xdummy_10  vdda  vdda  vdda  vdda  welstep_unit
xdummy_11  vdda  vdda  vdda  vdda  welstep_unit
xdummy_12  vdda  vdda  vdda  vdda  welstep_unit
xdummy_13  vdda  vdda  vdda  vdda  welstep_unit
xdummy_14  vdda  vdda  vdda  vdda  welstep_unit
xdummy_15  vdda  vdda  vdda  vdda  welstep_unit
xdummy_16  vdda  vdda  vdda  vdda  welstep_unit
xdummy_17  vdda  vdda  vdda  vdda  welstep_unit
xdummy_18  vdda  vdda  vdda  vdda  welstep_unit
xdummy_19  vdda  vdda  vdda  vdda  welstep_unit
xdummy_20  vdda  vdda  vdda  vdda  welstep_unit
xdummy_21  vdda  vdda  vdda  vdda  welstep_unit
xdummy_22  vdda  vdda  vdda  vdda  welstep_unit
xdummy_23  vdda  vdda  vdda  vdda  welstep_unit
xdummy_24  vdda  vdda  vdda  vdda  welstep_unit
xdummy_25  vdda  vdda  vdda  vdda  welstep_unit
xdummy_26  vdda  vdda  vdda  vdda  welstep_unit
xdummy_27  vdda  vdda  vdda  vdda  welstep_unit
xdummy_28  vdda  vdda  vdda  vdda  welstep_unit
xdummy_29  vdda  vdda  vdda  vdda  welstep_unit
xdummy_30  vdda  vdda  vdda  vdda  welstep_unit
xdummy_31  vdda  vdda  vdda  vdda  welstep_unit
xdummy_32  vdda  vdda  vdda  vdda  welstep_unit
xdummy_33  vdda  vdda  vdda  vdda  welstep_unit
xdummy_34  vdda  vdda  vdda  vdda  welstep_unit
xdummy_35  vdda  vdda  vdda  vdda  welstep_unit
xdummy_36  vdda  vdda  vdda  vdda  welstep_unit
xdummy_37  vdda  vdda  vdda  vdda  welstep_unit
xdummy_38  vdda  vdda  vdda  vdda  welstep_unit
xdummy_39  vdda  vdda  vdda  vdda  welstep_unit
xdummy_40  vdda  vdda  vdda  vdda  welstep_unit
xdummy_41  vdda  vdda  vdda  vdda  welstep_unit
xdummy_42  vdda  vdda  vdda  vdda  welstep_unit
xdummy_43  vdda  vdda  vdda  vdda  welstep_unit
xdummy_44  vdda  vdda  vdda  vdda  welstep_unit
xdummy_45  vdda  vdda  vdda  vdda  welstep_unit
xdummy_46  vdda  vdda  vdda  vdda  welstep_unit
xdummy_47  vdda  vdda  vdda  vdda  welstep_unit
xdummy_48  vdda  vdda  vdda  vdda  welstep_unit
xdummy_49  vdda  vdda  vdda  vdda  welstep_unit
xdummy_50  vdda  vdda  vdda  vdda  welstep_unit
xdummy_51  vdda  vdda  vdda  vdda  welstep_unit
xdummy_52  vdda  vdda  vdda  vdda  welstep_unit
xdummy_53  vdda  vdda  vdda  vdda  welstep_unit
xdummy_54  vdda  vdda  vdda  vdda  welstep_unit
xdummy_55  vdda  vdda  vdda  vdda  welstep_unit
xdummy_56  vdda  vdda  vdda  vdda  welstep_unit
xdummy_57  vdda  vdda  vdda  vdda  welstep_unit
xdummy_58  vdda  vdda  vdda  vdda  welstep_unit
xdummy_59  vdda  vdda  vdda  vdda  welstep_unit
xdummy_60  vdda  vdda  vdda  vdda  welstep_unit
xdummy_61  vdda  vdda  vdda  vdda  welstep_unit
xdummy_62  vdda  vdda  vdda  vdda  welstep_unit
xdummy_63  vdda  vdda  vdda  vdda  welstep_unit
xdummy_64  vdda  vdda  vdda  vdda  welstep_unit
xdummy_65  vdda  vdda  vdda  vdda  welstep_unit
xdummy_66  vdda  vdda  vdda  vdda  welstep_unit
xdummy_67  vdda  vdda  vdda  vdda  welstep_unit

.ends welstep_array
