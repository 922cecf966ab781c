`timescale 1ns/1ps

module th_cal_reset;

  localparam real PERIOD = 25.0;           // 40 MHz
  localparam real RELEASE_DELAY = 7.0;     // rst_n rises this long after a rising edge
  localparam real SETTLE = 0.001;          // counting starts past the delta cycles of the reset
  localparam real HELD = 82.0;             // three cycles and a bit, so release falls mid-cycle
  localparam real BENCH_LIMIT = 30e3;      // ns
  localparam int  CAL_CYCLES = 58;
  localparam int  SHOWN = 10;              // unknown outputs printed

  // CHANNEL
  // Clock, reset and comparator all start unknown.
  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       short_en, cmp_en, cmp_swap, cal_done;
  logic [6:0] trim;
  logic       model_cmp;
  wire        decision;
  real        vin = 0.0;
  real        vout;
  bit         comparator_known = 1'b0;

  assign decision = comparator_known ? model_cmp : 1'bx;

  th_cal dut (.clk, .rst_n, .cmp(decision), .short_en, .cmp_en, .cmp_swap, .cal_done, .trim);

  th_model model (.clk, .vin, .short_en, .cmp_en, .cmp_swap, .trim, .vout, .cmp(model_cmp));

  initial begin
    #10;
    clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // UNKNOWN OUTPUTS
  // Every output bit that is X or Z counts once at each output change and at each clock edge.
  logic [10:0] outputs;
  bit          counting = 1'b0;
  int          unknown_bits = 0;
  int          unknown_events = 0;

  assign outputs = {short_en, cmp_en, cmp_swap, cal_done, trim};

  task automatic count();
    int bits = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits++;
    if (bits == 0) return;
    unknown_bits += bits;
    unknown_events++;
    if (unknown_events <= SHOWN)
      $display("UNKNOWN at %0t: short_en %b cmp_en %b cmp_swap %b cal_done %b trim %b",
               $realtime, short_en, cmp_en, cmp_swap, cal_done, trim);
  endtask

  always @(outputs or clk)
    if (counting) count();

  // SEQUENCE
  task automatic assert_reset();
    rst_n = 1'b0;
    #(SETTLE);
    counting = 1'b1;
    count();
  endtask

  task automatic release_reset();
    @(posedge clk);
    #(RELEASE_DELAY);
    comparator_known = 1'b1;
    rst_n = 1'b1;
  endtask

  task automatic wait_done();
    fork
      @(posedge cal_done);
      #(2 * CAL_CYCLES * PERIOD);
    join_any
    disable fork;
    if (cal_done !== 1'b1) $error("no cal_done after the last release");
    repeat (4) @(posedge clk);
  endtask

  // Asserts reset a number of cycles and some time after the last release, and releases it
  // again mid-cycle, where the next interrupt counts from.
  task automatic interrupt(input int cycles, input real delay, input real low);
    repeat (cycles) @(posedge clk);
    #(delay);
    assert_reset();
    #(low);
    rst_n = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Power-up, with the clock running for two cycles before reset
    #61;
    assert_reset();
    repeat (3) @(posedge clk);
    release_reset();
    wait_done();

    // Mid-search, held low for three cycles or for a glitch
    assert_reset();
    repeat (3) @(posedge clk);
    release_reset();
    interrupt(20, 3.0, HELD);
    interrupt(15, PERIOD / 2 + 1.9, HELD);
    interrupt(28, 0.0, HELD);
    interrupt(33, 5.0, 3.0);
    interrupt(43, PERIOD / 2 + 4.4, HELD);
    interrupt(57, 3.0, HELD);
    wait_done();

    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

  initial begin
    #(BENCH_LIMIT);
    $fatal(1, "the reset test did not end within %0t", BENCH_LIMIT);
  end

endmodule
