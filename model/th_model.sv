// Real-number model of one Banhold channel with its trim DAC and comparator.
`timescale 1ns/1ps

module th_model (
    input  logic       clk,        // track while high
    input  real        vin,        // differential input, V
    input  logic       short_en,
    input  logic       cmp_en,
    input  logic       cmp_swap,
    input  logic [6:0] trim,       // half steps
    output real        vout,       // differential output, V
    output logic       cmp
);

  localparam real STEP_NS = 0.01;
  localparam real STROBE_NS = 2.0;   // strobe after clk falls, any time in hold serves
  localparam int  CODES = 128;
  localparam int  VALUES = 16 + CODES;

  // PARAMETERS
  // One set for each corner, written by the model bench and read from +params=FILE.
  real g_min;                 // input path, differential S
  real g_fb;                  // feedback path, S
  real g_ff;                  // feedforward path at DC, S
  real a3_min, a5_min;        // odd-order terms of each path, 1/V^2 and 1/V^4
  real a3_fb, a5_fb;
  real a3_ff, a5_ff;
  real d3_min, d3_fb, d3_ff;  // nonlinear input capacitance of each path, s/V^2
  real f_zero, f_pole;        // lead network, Hz
  real c_hold;                // hold capacitance seen by the differential current, F
  real offset_v;              // output offset without trim current, V
  real dac_current[CODES];    // trim current at each code, raising vout, A

  // MISMATCH AND NOISE
  // Zero in the block simulations. A testbench sets them for each sample or case.
  real    cmp_offset_v = 0.0; // comparator offset, V
  real    cmp_noise_v = 0.0;  // comparator noise, input referred, V rms
  integer noise_seed = 1;     // seed of the comparator's noise draws

  // STATE
  real x_lead;                // lead network's pole state, V
  real v_lead;                // lead network's output, normalised to unity at DC
  real i_min, i_fb, i_ff, i_error;
  real last_gate = 0.0, last_out = 0.0, last_lead = 0.0;

  function automatic real transfer(input real v, input real slope, input real a3, input real a5, input real d3);
    return v + a3 * v ** 3 + a5 * v ** 5 + d3 * v ** 2 * slope;
  endfunction

  // G_meff at DC, which turns the output offset into a current at X
  function automatic real g_meff0();
    return g_fb + g_ff;
  endfunction

  // PARAMETER FILE
  task automatic load(input string path);
    int    file;
    int    count;
    int    code;
    int    found;
    logic [8*24-1:0] name;    // Icarus reads %s into a packed vector, not a string
    real   value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "th_model: cannot open %s", path);
    found = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) begin
        if ($feof(file)) break;
        $fatal(1, "th_model: unreadable line in %s after %0d values", path, found);
      end
      found++;
      case (name)
        "g_min":        g_min = value;
        "g_fb":         g_fb = value;
        "g_ff":         g_ff = value;
        "a3_min":       a3_min = value;
        "a5_min":       a5_min = value;
        "a3_fb":        a3_fb = value;
        "a5_fb":        a5_fb = value;
        "a3_ff":        a3_ff = value;
        "a5_ff":        a5_ff = value;
        "d3_min":       d3_min = value;
        "d3_fb":        d3_fb = value;
        "d3_ff":        d3_ff = value;
        "f_zero":       f_zero = value;
        "f_pole":       f_pole = value;
        "c_hold":       c_hold = value;
        "offset_v":     offset_v = value;
        default:
          if ($sscanf(name, "dac%d", code) == 1 && code >= 0 && code < CODES) dac_current[code] = value;
          else $fatal(1, "th_model: unknown parameter %s in %s", name, path);
      endcase
    end
    $fclose(file);
    if (found != VALUES) $fatal(1, "th_model: %s holds %0d values, expected %0d", path, found, VALUES);
    if (g_min <= 0.0 || g_fb + g_ff <= 0.0 || c_hold <= 0.0 || f_zero <= 0.0 || f_pole <= f_zero)
      $fatal(1, "th_model: %s has an unphysical gain, capacitance or lead network", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "th_model: no +params=FILE");
    load(path);
    vout = offset_v;
    x_lead = vout;
    v_lead = vout;
    last_out = vout;
    last_lead = vout;
    cmp = 1'b0;
  end

  // TRACK LOOP
  // C_H dvout/dt = -(i_min + i_fb + i_ff) + i_dac + G_meff(0) offset, integrated in fixed steps.
  // The lead is (1 + s/wz)/(1 + s/wp), split into its high-frequency gain and one pole state.
  // Each path adds d3 v^2 dv/dt, its nonlinear input capacitance, from the last step's slope.
  always begin
    real ratio;
    real vin_gate;
    real step_s;

    #(STEP_NS);
    step_s = STEP_NS * 1e-9;
    ratio = f_pole / f_zero;
    x_lead = x_lead + (vout - x_lead) * (1.0 - $exp(-2.0 * 3.141592653589793 * f_pole * step_s));
    v_lead = ratio * vout + (1.0 - ratio) * x_lead;
    vin_gate = short_en ? 0.0 : vin;

    i_min = g_min * transfer(vin_gate, (vin_gate - last_gate) / step_s, a3_min, a5_min, d3_min);
    i_fb  = g_fb * transfer(vout, (vout - last_out) / step_s, a3_fb, a5_fb, d3_fb);
    i_ff  = g_ff * transfer(v_lead, (v_lead - last_lead) / step_s, a3_ff, a5_ff, d3_ff);
    i_error = i_min + i_fb + i_ff - dac_current[trim] - g_meff0() * offset_v;

    last_gate = vin_gate;
    last_out = vout;
    last_lead = v_lead;

    // Hold: the steering switches dump the error current and C_H keeps vout.
    if (clk === 1'b1) vout = vout - i_error * step_s / c_hold;
  end

  // COMPARATOR
  // Strobed early in the hold phase while cmp_en is high. The latch keeps its decision.
  // Each strobe draws its own noise, in steps of a millionth of the rms.
  always @(negedge clk) begin
    real noise;
    #(STROBE_NS);
    if (cmp_en === 1'b1) begin
      noise = 0.0;
      if (cmp_noise_v > 0.0) noise = cmp_noise_v * 1e-6 * $dist_normal(noise_seed, 0, 1000000);
      cmp = cmp_swap ? (cmp_offset_v + noise - vout) > 0.0 : (vout + cmp_offset_v + noise) > 0.0;
    end
  end

endmodule
