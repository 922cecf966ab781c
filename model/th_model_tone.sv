// Coherent tone through the channel model, held samples written to a file.
`timescale 1ns/1ps

module th_model_tone;

  localparam real PERIOD = 25.0;
  localparam real LEAD_IN = 400.0;          // as the transistor testbench
  localparam real SAMPLE_AT = 24.0;         // late in hold
  localparam real PI = 3.141592653589793;

  logic clk = 1'b1;
  logic cmp;
  real  vin = 0.0;
  real  vout;
  real  frequency;                          // Hz
  real  amplitude;                          // V peak, differential
  int   samples;
  int   file;
  string path;

  th_model model (.clk(clk), .vin(vin), .short_en(1'b0), .cmp_en(1'b0), .cmp_swap(1'b0),
                  .trim(7'd64), .vout(vout), .cmp(cmp));

  // CLOCK, TRACK WHILE HIGH
  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b0;
      #(PERIOD / 2);
      clk = 1'b1;
      #(PERIOD / 2);
    end
  end

  // INPUT
  // Updated at the model's own step, so the input never lags the loop.
  always #0.01 vin = amplitude * $sin(2.0 * PI * frequency * $realtime * 1e-9);

  initial begin
    real held, opened;

    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency=");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=");
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "no +samples=");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(file, "* held output and input at the hold instant, V differential, model");

    #(LEAD_IN);
    for (int k = 0; k < samples; k++) begin
      #(PERIOD / 2);
      opened = vin;
      #(SAMPLE_AT - PERIOD / 2);
      held = vout;
      $fdisplay(file, "%.9e %.9e", held, opened);
      #(PERIOD - SAMPLE_AT);
    end
    $fclose(file);
    $display("model tone done");
    $finish;
  end

endmodule
