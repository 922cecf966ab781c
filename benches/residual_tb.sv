`timescale 1ns/1ps

module th_cal_residual;

  localparam real PERIOD = 25.0;           // 40 MHz
  localparam real RELEASE_DELAY = 7.0;     // rst_n rises this long after a rising edge
  localparam real LATE_HOLD = 11.5;        // after clk falls, past the strobe and before the next edge
  localparam real BENCH_LIMIT = 2e6;       // ns
  localparam int  CAL_CYCLES = 58;
  localparam int  RESET_CYCLES = 3;
  localparam int  GAP_CYCLES = 3;          // from cal_done to the residual's read

  // CHANNEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       short_en, cmp_en, cmp_swap, cal_done, cmp;
  logic [6:0] trim;
  real        vin = 0.0;
  real        vout;

  th_cal dut (.clk, .rst_n, .cmp, .short_en, .cmp_en, .cmp_swap, .cal_done, .trim);

  th_model model (.clk, .vin, .short_en, .cmp_en, .cmp_swap, .trim, .vout, .cmp);

  always #(PERIOD / 2) clk = ~clk;

  // CASES
  // Each line of +cases=FILE holds a channel offset and a comparator offset in volts. Every case
  // is a calibration from reset with the comparator's noise running on from the last one, and its
  // residual is the held output after calibration.
  initial begin
    string  path;
    int     file;
    int     count;
    int     index;
    real    offset_v, comparator_v, noise_v;
    integer seed;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases=FILE");
    if (!$value$plusargs("noise=%f", noise_v)) $fatal(1, "no +noise=V");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N");

    // The model reads its parameters at time zero, and its offset among them.
    #1;
    model.cmp_noise_v = noise_v;
    model.noise_seed = seed;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    index = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%f %f\n", offset_v, comparator_v);
      if (count != 2) begin
        if ($feof(file)) break;
        $fatal(1, "unreadable case after %0d in %s", index, path);
      end
      model.offset_v = offset_v;
      model.cmp_offset_v = comparator_v;

      rst_n = 1'b0;
      repeat (RESET_CYCLES) @(posedge clk);
      #(RELEASE_DELAY);
      rst_n = 1'b1;
      fork
        @(posedge cal_done);
        #(2 * CAL_CYCLES * PERIOD);
      join_any
      disable fork;
      if (cal_done !== 1'b1) $fatal(1, "case %0d: no cal_done", index);

      repeat (GAP_CYCLES) @(posedge clk);
      @(negedge clk);
      #(LATE_HOLD);
      $display("CASE %0d %0.6f %0.6f %0d %0.6f", index, offset_v * 1e3, comparator_v * 1e3, trim, vout * 1e3);
      index++;
    end
    $fclose(file);

    $display("cases = %0d", index);
    $finish;
  end

  initial begin
    #(BENCH_LIMIT);
    $fatal(1, "the residual bench did not end within %0t", BENCH_LIMIT);
  end

endmodule
