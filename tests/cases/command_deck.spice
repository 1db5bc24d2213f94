Two-resistor divider for the command deck cases

* ============================================================================
* command_deck.spice   Plain deck with a project path and a d_cosim image
* ============================================================================

.include $ROOT/spice/parts.spice
.model gates d_cosim simulation="ivlng"
+      sim_args=["$ROOT/build/logic.vvp"] delay=100p
vin  in   0    1.0
r1   in   mid  1k
r2   mid  0    3k
.control
  op
  print v(mid)
.endc
.end
