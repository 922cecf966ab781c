`timescale 1ns/1ps

module th_cal_tb;

  localparam real PERIOD = 25.0;
  localparam real STEP_MV = 1.0;
  localparam real STROBE_DELAY = 2.0;     // window opening after the falling edge
  localparam int  CAL_CYCLES = 58;
  localparam int  DECISIONS = 12;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp = 1'bx;
  logic       short_en, cmp_en, cmp_swap, cal_done;
  logic [6:0] trim;
  logic [10:0] outputs;

  real    offset_mv;          // output offset at code 63.5, half steps
  real    comparator_mv;      // comparator offset, input referred
  int     failures = 0;
  int     strobes;
  int     edges;
  bit     watch_unknown = 1'b0;
  realtime trim_changed;

  th_cal dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // PLANT
  // The code counts half steps, and the half unit makes the full scale 63.5 steps.
  function automatic real output_mv(input logic [6:0] code);
    return offset_mv + (real'(code) - 63.5) * STEP_MV / 2.0;
  endfunction

  // The comparator is strobed late in the hold phase and its latch holds the decision.
  always @(negedge clk) begin
    #(STROBE_DELAY);
    if (cmp_en) begin
      strobes++;
      if ($realtime - trim_changed < 3 * PERIOD) begin
        failures++;
        $display("FAIL strobe %0d at %0t: trim changed %0t before", strobes, $realtime, $realtime - trim_changed);
      end
      if (cal_done) begin
        failures++;
        $display("FAIL strobe after cal_done at %0t", $realtime);
      end
      if (cmp_swap != (strobes > DECISIONS / 2)) begin
        failures++;
        $display("FAIL strobe %0d with cmp_swap = %b", strobes, cmp_swap);
      end
      if (trim[0]) begin
        failures++;
        $display("FAIL strobe %0d with the half unit on", strobes);
      end
      if (cmp_swap) cmp = (comparator_mv - output_mv(trim)) > 0.0;
      else          cmp = (output_mv(trim) + comparator_mv) > 0.0;
    end
  end

  always @(trim or cmp_swap) trim_changed = $realtime;

  always @(posedge clk) edges++;

  // UNKNOWN OUTPUTS
  // Icarus reports a concatenation as unknown inside $isunknown, so the outputs are packed first.
  assign outputs = {short_en, cmp_en, cmp_swap, cal_done, trim};

  always @(outputs or posedge clk)
    if (watch_unknown && $isunknown(outputs)) begin
      failures++;
      $display("FAIL unknown output at %0t: %b %b %b %b %b", $realtime,
               short_en, cmp_en, cmp_swap, cal_done, trim);
    end

  // REFERENCE
  // Largest search code whose comparison keeps the bit, found by a linear scan.
  function automatic int search_result(input bit swapped);
    int result = 0;
    for (int code = 1; code < 64; code++) begin
      real level = output_mv(7'(2 * code));
      bit  kept = swapped ? (comparator_mv - level) > 0.0 : !((level + comparator_mv) > 0.0);
      if (kept) result = code;
    end
    return result;
  endfunction

  function automatic int expected_code();
    return search_result(1'b0) + search_result(1'b1) + 1;
  endfunction

  // CHECKS
  task automatic check_reset_values(input string where);
    if (short_en !== 1'b1 || cmp_en !== 1'b0 || cmp_swap !== 1'b0 || cal_done !== 1'b0 || trim !== 7'd64) begin
      failures++;
      $display("FAIL reset values %s: short_en %b cmp_en %b cmp_swap %b cal_done %b trim %0d",
               where, short_en, cmp_en, cmp_swap, cal_done, trim);
    end
  endtask

  task automatic enter_reset();
    rst_n = 1'b0;
    cmp = 1'bx;
    #1;
    check_reset_values("after rst_n fell");
    repeat (3) @(posedge clk);
    #3;
    check_reset_values("in reset");
  endtask

  // Releases reset 7 ns after a rising edge and runs one calibration to its end.
  task automatic calibrate(input real offset, input real comparator, input bit bounded);
    int expected;
    int start_edge;
    real residual;

    offset_mv = offset;
    comparator_mv = comparator;
    expected = expected_code();
    enter_reset();
    @(posedge clk);
    #7;
    strobes = 0;
    start_edge = edges;
    rst_n = 1'b1;

    fork
      @(posedge cal_done);
      #(2 * CAL_CYCLES * PERIOD);
    join_any
    disable fork;

    if (cal_done !== 1'b1) begin
      failures++;
      $display("FAIL offset %0.2f mV comparator %0.1f mV: no cal_done", offset, comparator);
      return;
    end

    if (edges - start_edge != CAL_CYCLES) begin
      failures++;
      $display("FAIL cal_done after %0d cycles", edges - start_edge);
    end

    if (trim != expected) begin
      failures++;
      $display("FAIL offset %0.2f mV comparator %0.1f mV: trim %0d expected %0d",
               offset, comparator, trim, expected);
    end

    residual = output_mv(trim);
    if (bounded && (residual > STEP_MV / 2.0 || residual < -STEP_MV / 2.0)) begin
      failures++;
      $display("FAIL offset %0.2f mV comparator %0.1f mV: residual %0.2f mV", offset, comparator, residual);
    end

    if (short_en !== 1'b0) begin
      failures++;
      $display("FAIL short_en still high after cal_done");
    end

    repeat (6) @(posedge clk);
    if (strobes != DECISIONS) begin
      failures++;
      $display("FAIL %0d comparator strobes", strobes);
    end
    if (trim != expected || cal_done !== 1'b1 || cmp_en !== 1'b0) begin
      failures++;
      $display("FAIL outputs moved after cal_done");
    end
  endtask

  // Asserts reset a given number of cycles after release, mid-cycle.
  task automatic interrupt(input int cycles, input real delay);
    offset_mv = 7.3;
    comparator_mv = -2.0;
    enter_reset();
    @(posedge clk);
    #7;
    strobes = 0;
    rst_n = 1'b1;
    repeat (cycles) @(posedge clk);
    #(delay);
    enter_reset();
  endtask

  // SEQUENCE
  initial begin
    $timeformat(-9, 3, " ns", 0);
    #0.1;
    rst_n = 1'b0;
    #0.4;
    watch_unknown = 1'b1;
    check_reset_values("at power-up");

    // Offset swept across one step
    for (int i = 0; i <= 20; i++) begin
      calibrate(5.0 + 0.05 * i, 1.0, 1'b1);
      calibrate(-5.0 - 0.05 * i, -1.0, 1'b1);
    end

    // Both signs with comparator offsets of 5 mV
    for (int i = -28; i <= 28; i++) begin
      calibrate(0.7 * i, -5.0, 1'b1);
      calibrate(0.7 * i, 0.0, 1'b1);
      calibrate(0.7 * i, 5.0, 1'b1);
    end

    // Out of range, the code saturates
    calibrate(40.0, 5.0, 1'b0);
    calibrate(-40.0, -5.0, 1'b0);

    // Reset in the middle of either search
    interrupt(20, 3.0);
    interrupt(45, 14.0);
    interrupt(13, 12.5 + STROBE_DELAY);
    calibrate(-3.3, 4.0, 1'b1);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1);
    $finish;
  end

endmodule
