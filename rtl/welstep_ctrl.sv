// ===========================================================================
// welstep_ctrl.sv   Code decoder, load timing and trip-code search
// ===========================================================================

`timescale 1ns / 1ps

module welstep_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test,
  input  logic        start,
  input  logic        load,
  input  logic [7:0]  code,
  input  logic        range,
  input  logic        comp,
  output logic [11:0] d,
  output logic        drange,
  output logic        le,
  output logic        sdo,
  output logic        done,
  output logic        atb_en
);

  logic       reset_n;
  logic       clear_n;
  logic       searching;
  logic       clk_n;
  logic       start_meta;
  logic       start_sync;
  logic       start_last;
  logic       start_rise;
  logic       busy;
  logic       finished;
  logic       pulse_en;
  logic [3:0] step;
  logic [2:0] position;
  logic [7:0] trial;
  logic [7:0] sar;
  logic [7:0] sar_next;
  logic [7:0] shown;
  logic       keep;
  logic       start_go;
  logic       armed;
  logic       loaded;
  logic       loaded_clear_n;
  logic       hold;

  // ---------------------------------------------------------------- clears ---
  // The clears are formed in always_comb, which runs once at time 0 after
  // every other process has started. A RST_N held low from time 0 then still
  // gives the flip-flops the falling edge that clears them, as the cells'
  // level-sensitive clears do in the gate netlist.
  always_comb reset_n = rst_n;

  // TEST low clears the search at once, so a stopped clock cannot hold it
  always_comb clear_n = rst_n & test;

  // Every output takes search state through an AND with TEST. TEST low
  // clears that state anyway, but no output of normal mode then waits on
  // the clear in a simulation.
  assign searching = busy & test;

  // ---------------------------------------------------------- start sync ---
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      start_last <= 1'b0;
    end else begin
      start_meta <= start;
      start_sync <= start_meta;
      start_last <= start_sync;
    end

  assign start_rise = start_sync & ~start_last;

  // -------------------------------------------------------- search steps ---
  // Steps 0 to 7 decide bits 7 to 0, steps 8 to 15 shift the result out
  assign position = ~step[2:0];
  assign trial    = 8'b1 << position;
  assign keep     = comp;
  assign sar_next = (sar & ~trial) | (keep ? trial : 8'b0) | (trial >> 1);

  assign start_go = start_rise & ~busy & test;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      busy     <= 1'b0;
      finished <= 1'b0;
      step     <= 4'd0;
      sar      <= 8'd0;
    end else if (!busy) begin
      if (start_go) begin
        busy     <= 1'b1;
        finished <= 1'b0;
        step     <= 4'd0;
        sar      <= 8'h80;
      end
    end else begin
      step <= step + 4'd1;
      if (!step[3])
        sar <= sar_next;
      if (step == 4'd15) begin
        busy     <= 1'b0;
        finished <= 1'b1;
      end
    end

  // ------------------------------------------------------------ safe hold ---
  // From reset, and from TEST falling before the ninth le pulse, le is held
  // high with code 0 on d until LOAD rises, so le never falls where d
  // changes. armed is cleared one edge after the ninth pulse, not at DONE,
  // so that it never switches in the same step as busy.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      armed <= 1'b1;
    else if (start_go)
      armed <= 1'b1;
    else if (searching && step == 4'd8)
      armed <= 1'b0;

  always_comb loaded_clear_n = rst_n & ~searching;

  always_ff @(posedge load or negedge loaded_clear_n)
    if (!loaded_clear_n)
      loaded <= 1'b0;
    else
      loaded <= 1'b1;

  assign hold = armed & ~loaded;

  // ------------------------------------------------------------ le pulse ---
  // The enable is taken on the falling edge and gates the next high phase,
  // so le rises with the trial bit and falls half a period later without a
  // glitch. Nine pulses run, the last one loading the final code. le is an
  // OR of the pulse and the idle level rather than a mux on busy, because
  // the mux glitched high where busy fell at DONE and d changed.
  assign clk_n = ~clk;

  always_ff @(posedge clk_n or negedge clear_n)
    if (!clear_n)
      pulse_en <= 1'b0;
    else
      pulse_en <= busy ? ~step[3] : start_rise;

  // le is formed in one procedural step from TEST itself. Icarus settles a
  // continuous assignment gate by gate, and searching follows TEST a delta
  // later, so either gave a TEST edge inside a pulse a zero-width fall of le
  // while d moved to code 0.
  always_comb le = (clk & pulse_en & test) | (~(busy & test) & (hold | load));

  // ------------------------------------------------------------- decoder ---
  assign shown = searching ? sar : (hold ? 8'd0 : code);

  assign d[4:0] = shown[4:0];

  for (genvar segment = 0; segment < 7; segment++)
    assign d[5 + segment] = shown[7:5] > 3'(segment);

  // ---------------------------------------------------------------- range ---
  // drange has its own latch beside the drivers, so it moves on the le edge
  // that moves d. The search and the hold give the 1 uA range. TEST forces
  // that range in the reference as well, so a range loaded in test mode acts
  // once TEST falls.
  assign drange = ~searching & ~hold & range;

  // ------------------------------------------------------------- outputs ---
  assign sdo    = searching & step[3] & sar[position];
  assign done   = finished & test;
  assign atb_en = test & ~busy;

endmodule
