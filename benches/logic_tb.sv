`timescale 1ns/1ps

module th_cal_bench;

  localparam real PERIOD = 25.0;           // 40 MHz
  localparam real RELEASE_DELAY = 7.0;     // rst_n rises this long after a rising edge
  localparam real LATE_HOLD = 11.5;        // after clk falls, past any strobe and before the next edge
  localparam real EARLY_STROBE = 1.9;      // strobe after clk falls, fast_cold
  localparam real LATE_STROBE = 4.4;       // slow_hot
  localparam real CAL_LIMIT = 2000.0;      // ns from reset release to cal_done
  localparam real TONE_V = 0.25;           // full scale, 0.5 Vpp differential
  localparam real TONE_HZ = 5e6;
  localparam real BENCH_LIMIT = 400e3;     // ns
  localparam int  CAL_CYCLES = 58;
  localparam int  DECISIONS = 12;
  localparam int  GAP_CYCLES = 3;          // least cycles from a trim change to a strobe
  localparam int  CODES = 64;              // search codes
  localparam int  HALF_CODES = 128;        // applied codes, in half steps

  // CHANNEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       short_en, cmp_en, cmp_swap, cal_done;
  logic [6:0] trim;
  wire        decision;                    // comparator to th_cal, forced in the stuck cases
  real        vin = 0.0;
  real        vout;

  // The bench drives the model itself while it scans the codes, with th_cal held in reset.
  logic       scanning = 1'b0;
  logic       scan_swap = 1'b0;
  logic [6:0] scan_trim = '0;
  logic       model_short, model_cmp_en, model_swap, model_cmp;
  logic [6:0] model_trim;

  assign model_short  = scanning ? 1'b1 : short_en;
  assign model_cmp_en = scanning ? 1'b1 : cmp_en;
  assign model_swap   = scanning ? scan_swap : cmp_swap;
  assign model_trim   = scanning ? scan_trim : trim;
  assign decision     = model_cmp;

  th_cal dut (.clk, .rst_n, .cmp(decision), .short_en, .cmp_en, .cmp_swap, .cal_done, .trim);

  th_model model (.clk, .vin, .short_en(model_short), .cmp_en(model_cmp_en), .cmp_swap(model_swap),
                  .trim(model_trim), .vout, .cmp(model_cmp));

  always #(PERIOD / 2) clk = ~clk;

  // TONE AT THE PINS
  bit tone_on = 1'b0;

  always #0.25 vin = tone_on ? TONE_V * $sin(2.0 * 3.141592653589793 * TONE_HZ * $realtime * 1e-9) : 0.0;

  // BOOKKEEPING
  int      failures = 0;
  int      calibrations = 0;
  int      strobes;
  int      edges = 0;
  logic [6:0] trim_last, trim_before_last;
  realtime trim_changed = 0.0;
  realtime longest = 0.0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s at %0t", message, $realtime);
  endtask

  always @(posedge clk) begin
    edges++;
    trim_before_last = trim_last;
    trim_last = trim;
  end

  always @(trim or cmp_swap) trim_changed = $realtime;

  // STROBES
  // A strobe is counted for each hold phase with cmp_en high. The gap to the last trim change is
  // taken at the falling edge, ahead of any strobe in that phase.
  always @(negedge clk) begin
    realtime hold_start;

    hold_start = $realtime;
    #(LATE_HOLD);
    if (!scanning && rst_n === 1'b1 && cmp_en === 1'b1) begin
      strobes++;
      if (hold_start - trim_changed < GAP_CYCLES * PERIOD)
        fail($sformatf("strobe %0d %0t after a trim change", strobes, hold_start - trim_changed));
      if (cal_done !== 1'b0)
        fail($sformatf("strobe %0d after cal_done", strobes));
      if (short_en !== 1'b1)
        fail($sformatf("strobe %0d with short_en low", strobes));
      if (cmp_swap !== (strobes > DECISIONS / 2))
        fail($sformatf("strobe %0d with cmp_swap %b", strobes, cmp_swap));
      if (trim[0] !== 1'b0)
        fail($sformatf("strobe %0d with the half unit on", strobes));
    end
  end

  // UNKNOWN OUTPUTS
  // Icarus reports a concatenation as unknown inside $isunknown, so the outputs are packed first.
  logic [10:0] outputs;
  bit          watch_unknown = 1'b0;

  assign outputs = {short_en, cmp_en, cmp_swap, cal_done, trim};

  always @(outputs or posedge clk)
    if (watch_unknown && $isunknown(outputs))
      fail($sformatf("unknown output %b %b %b %b %b", short_en, cmp_en, cmp_swap, cal_done, trim));

  // OUTPUTS AFTER CAL_DONE
  logic [10:0] finished;
  bit          watch_still = 1'b0;

  always @(posedge cal_done) begin
    #1;
    finished = outputs;
    watch_still = rst_n === 1'b1;
  end

  always @(outputs)
    if (watch_still && rst_n === 1'b1 && outputs !== finished)
      fail($sformatf("outputs moved after cal_done, %b to %b", finished, outputs));

  // REFERENCE
  // The model is stepped through every search code, upwards with the straight comparator and back
  // down with the swapped one, so that each code settles from its neighbour in one cycle. A search
  // should end on the largest code whose decision keeps the bit, and the applied code in half
  // steps is the sum of both searches and one.
  bit  kept[2][CODES];
  real level[CODES];          // output at each search code in this case
  real nominal[HALF_CODES];   // output at each applied code without offsets
  real step_mv;               // mean trim step of the model
  int  expected_first, expected_second, expected_code;

  function automatic int largest_kept(input int swap);
    int result = 0;
    for (int code = 1; code < CODES; code++)
      if (kept[swap][code]) result = code;
    return result;
  endfunction

  task automatic scan();
    int code;

    if (rst_n !== 1'b0) $fatal(1, "scan with th_cal out of reset");
    scan_swap = 1'b0;
    scan_trim = '0;
    scanning = 1'b1;
    repeat (GAP_CYCLES) @(posedge clk);
    for (int swap = 0; swap < 2; swap++)
      for (int step = 0; step < CODES; step++) begin
        code = swap ? CODES - 1 - step : step;
        scan_swap = swap[0];
        scan_trim = 7'(2 * code);
        @(negedge clk);
        #(LATE_HOLD);
        kept[swap][code] = swap ? model_cmp : !model_cmp;
        if (swap == 0) level[code] = vout;
      end
    scanning = 1'b0;
    expected_first = largest_kept(0);
    expected_second = largest_kept(1);
    expected_code = expected_first + expected_second + 1;
  endtask

  // Every applied code once, upwards, without offsets
  task automatic scan_nominal();
    if (rst_n !== 1'b0) $fatal(1, "scan with th_cal out of reset");
    scan_swap = 1'b0;
    scan_trim = '0;
    scanning = 1'b1;
    repeat (GAP_CYCLES) @(posedge clk);
    for (int code = 0; code < HALF_CODES; code++) begin
      scan_trim = 7'(code);
      @(negedge clk);
      #(LATE_HOLD);
      nominal[code] = vout;
    end
    scanning = 1'b0;
  endtask

  // Search step above a search code, or below the top code
  function automatic real step_above(input int code);
    return code < CODES - 1 ? level[code + 1] - level[code] : level[code] - level[code - 1];
  endfunction

  // Largest residual that the two searches allow at the applied code. The searches put the
  // outputs at 2 c1 and 2 c2 below the balance and those a step higher above it, so the applied
  // code lies within a quarter of the two steps of their mean, and the DAC's bow at the applied
  // code against that mean adds to it.
  function automatic real residual_bound(input int first, input int second);
    real mean, bow;

    if (first > CODES - 2 || second > CODES - 2) $fatal(1, "a bounded case reached the top of the range");
    mean = (nominal[2 * first] + nominal[2 * second] + nominal[2 * first + 2] + nominal[2 * second + 2]) / 4.0;
    bow = nominal[first + second + 1] - mean;
    return (step_above(first) + step_above(second)) / 4.0 + (bow > 0.0 ? bow : -bow) + 1e-6;
  endfunction

  // RESET
  task automatic check_reset_values(input string where);
    if (short_en !== 1'b1 || cmp_en !== 1'b0 || cmp_swap !== 1'b0 || cal_done !== 1'b0 || trim !== 7'd64)
      fail($sformatf("reset values %s, short_en %b cmp_en %b cmp_swap %b cal_done %b trim %0d",
                     where, short_en, cmp_en, cmp_swap, cal_done, trim));
  endtask

  task automatic enter_reset();
    watch_still = 1'b0;
    rst_n = 1'b0;
    #1;
    check_reset_values("after rst_n fell");
    repeat (3) @(posedge clk);
    #3;
    check_reset_values("in reset");
  endtask

  task automatic release_reset(output int start_edge, output realtime released);
    @(posedge clk);
    #(RELEASE_DELAY);
    strobes = 0;
    start_edge = edges;
    released = $realtime;
    rst_n = 1'b1;
  endtask

  // CALIBRATION
  // Runs one calibration from reset with the tone at the pins and checks it against the scan.
  task automatic calibrate(input string name, input bit bounded);
    int      start_edge;
    realtime released;
    real     residual;
    real     bound;
    logic [6:0] applied;

    enter_reset();
    tone_on = 1'b1;
    release_reset(start_edge, released);

    fork
      @(posedge cal_done);
      #(2 * CAL_CYCLES * PERIOD);
    join_any
    disable fork;
    calibrations++;

    if (cal_done !== 1'b1) begin
      fail($sformatf("%s: no cal_done", name));
      tone_on = 1'b0;
      return;
    end

    if ($realtime - released > longest) longest = $realtime - released;
    if ($realtime - released > CAL_LIMIT)
      fail($sformatf("%s: cal_done %0t after reset release", name, $realtime - released));
    if (edges - start_edge != CAL_CYCLES)
      fail($sformatf("%s: cal_done after %0d cycles", name, edges - start_edge));

    if (dut.first_code !== 6'(expected_first))
      fail($sformatf("%s: first search %0d expected %0d", name, dut.first_code, expected_first));
    if (trim_before_last !== 7'(2 * expected_second))
      fail($sformatf("%s: second search %0d (half steps) expected %0d", name, trim_before_last, 2 * expected_second));
    if (trim !== 7'(expected_code))
      fail($sformatf("%s: trim %0d expected %0d", name, trim, expected_code));
    applied = trim;

    // The tone stops with cal_done so that the residual can be read in hold.
    tone_on = 1'b0;
    repeat (GAP_CYCLES) @(posedge clk);
    @(negedge clk);
    #(LATE_HOLD);
    residual = vout;
    if (bounded) begin
      bound = residual_bound(expected_first, expected_second);
      if (residual > bound || residual < -bound)
        fail($sformatf("%s: residual %0.3f mV at code %0d, bound %0.3f mV", name, residual * 1e3, trim, bound * 1e3));
    end
    if (short_en !== 1'b0)
      fail($sformatf("%s: short_en high after cal_done", name));

    repeat (2) @(posedge clk);
    if (strobes != DECISIONS)
      fail($sformatf("%s: %0d comparator strobes", name, strobes));
    if (trim !== applied || cal_done !== 1'b1 || cmp_en !== 1'b0)
      fail($sformatf("%s: outputs at the end trim %0d cal_done %b cmp_en %b", name, trim, cal_done, cmp_en));
  endtask

  // Offsets are given in trim steps of the fitted model, so the cases keep their place in the
  // range at any parameter set.
  task automatic channel(input real offset_steps, input real comparator_steps, input bit bounded);
    real offset_mv = offset_steps * step_mv;
    real comparator_mv = comparator_steps * step_mv;
    model.offset_v = offset_mv * 1e-3;
    model.cmp_offset_v = comparator_mv * 1e-3;
    enter_reset();
    scan();
    calibrate($sformatf("offset %0.2f mV comparator %0.2f mV", offset_mv, comparator_mv), bounded);
  endtask

  // Mean trim step of the model, from a scan without offsets
  task automatic measure_step();
    model.offset_v = 0.0;
    model.cmp_offset_v = 0.0;
    enter_reset();
    scan_nominal();
    scan();
    step_mv = (level[CODES - 1] - level[0]) / (CODES - 1) * 1e3;
    if (step_mv <= 0.0) $fatal(1, "the model's output does not rise with the code");
    $display("trim step %0.4f mV", step_mv);
  endtask

  // A stuck comparator keeps or drops every bit, so the searches end at opposite ends.
  task automatic stuck(input logic level_forced);
    if (level_forced) force decision = 1'b1;
    else              force decision = 1'b0;
    expected_first = level_forced ? 0 : CODES - 1;
    expected_second = level_forced ? CODES - 1 : 0;
    expected_code = expected_first + expected_second + 1;
    calibrate($sformatf("comparator stuck at %b", level_forced), 1'b0);
    release decision;
  endtask

  // Asserts reset some time after a rising edge, a number of cycles after release.
  task automatic interrupt(input string where, input int cycles, input real delay, input bit in_strobe);
    int      start_edge;
    realtime released;

    enter_reset();
    tone_on = 1'b1;
    release_reset(start_edge, released);
    repeat (cycles) @(posedge clk);
    #(delay);
    if (in_strobe && cmp_en !== 1'b1)
      fail($sformatf("reset %s found cmp_en low", where));
    enter_reset();
    tone_on = 1'b0;
    calibrate($sformatf("after reset %s", where), 1'b1);
  endtask

  // SEQUENCE
  // The half unit is off in the searches, so the search levels sit a quarter step below the
  // middle of the range, and every offset below keeps its distance to the ties.
  real range_offsets[6] = '{-23.4, -11.1, -2.2, 3.4, 12.9, 24.6};   // trim steps
  real far_offsets[4] = '{40.4, -39.9, 45.4, -44.9};
  real far_comparators[4] = '{4.8, -5.3, -5.3, 4.8};

  initial begin
    $timeformat(-9, 3, " ns", 0);
    #0.1;
    rst_n = 1'b0;
    #0.4;
    watch_unknown = 1'b1;
    check_reset_values("at power-up");
    measure_step();

    // Across one trim step
    for (int i = 0; i < 6; i++)
      channel(5.3 + 0.2 * i, 1.3, 1'b1);

    // Across the range, both signs
    foreach (range_offsets[i]) begin
      channel(range_offsets[i], -5.3, 1'b1);
      channel(range_offsets[i], 4.8, 1'b1);
    end

    // Beyond either end
    foreach (far_offsets[i]) begin
      channel(far_offsets[i], far_comparators[i], 1'b0);
      if (trim !== (far_offsets[i] > 0.0 ? 7'd1 : 7'd127))
        fail($sformatf("offset %0.2f mV: trim %0d, not saturated", far_offsets[i] * step_mv, trim));
    end

    // Stuck comparator
    stuck(1'b1);
    stuck(1'b0);

    // Reset in the middle of the sequence, each followed by a full calibration
    model.offset_v = 7.6e-3 * step_mv;
    model.cmp_offset_v = -2.3e-3 * step_mv;
    enter_reset();
    scan();
    interrupt("while settling", 4, 11.0, 1'b0);
    interrupt("in the first search", 20, 3.0, 1'b0);
    interrupt("at the second strobe", 15, PERIOD / 2 + EARLY_STROBE, 1'b1);
    interrupt("on a decision edge", 28, 0.0, 1'b0);
    interrupt("at the ninth strobe", 43, PERIOD / 2 + LATE_STROBE, 1'b1);
    interrupt("while the mean is applied", 57, 3.0, 1'b0);
    interrupt("after cal_done", 62, 5.0, 1'b0);

    $display("%0d calibrations, the longest %0t from reset release", calibrations, longest);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(BENCH_LIMIT);
    $fatal(1, "the bench did not end within %0t", BENCH_LIMIT);
  end

endmodule
