// Real-number model of the dulcet-echo VGA around its own sequencer.
`timescale 1ns / 1ps

module dulcet_echo_model (
    input  real        VINP, VINN,   // V, input pins
    input  real        VREF,         // V, bench reference
    output real        VOUTP, VOUTN, // V, output pins
    input  logic       CLK, PD,
    input  logic [5:0] GAIN,
    output logic       READY
);

  localparam real STEP_NS = 0.25;            // analog update interval
  localparam real HD3_PEAK_V = 0.25;         // differential output peak at which HD3 is read
  localparam real VREF_NOMINAL = 1.2;

  // PARAMETER FILE
  // Every name must be given exactly once.
  localparam int PARAM_COUNT = 24;
  string PARAM_NAMES[PARAM_COUNT] = '{
      "avdd_v", "vocm_v", "offset_mv", "gm_in_us",
      "cell1_a1", "cell1_a2", "cell1_a4",
      "cell2_a1", "cell2_a2", "cell2_a4",
      "cell3_a1", "cell3_a2", "cell3_a4",
      "r_tap0_ohm", "r_tap1_ohm", "r_tap2_ohm", "r_tap3_ohm", "r_tap4_ohm", "r_tap5_ohm",
      "block_freq_hz", "pole_hz", "hd3_code0_dbc", "hd3_code40_dbc", "noise_nv"
  };

  real param_value[PARAM_COUNT];
  bit  param_given[PARAM_COUNT];

  function automatic int param_index(input string name);
    for (int i = 0; i < PARAM_COUNT; i++) if (PARAM_NAMES[i] == name) return i;
    return -1;
  endfunction

  function automatic real param(input string name);
    int index;
    index = param_index(name);
    if (index < 0) $fatal(1, "dulcet_echo_model: no parameter %s", name);
    return param_value[index];
  endfunction

  function automatic bit blank_line(input string line);
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") return 1'b1;
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic read_params();
    string path, line, name, equals, rest;
    int file, count, index, line_number;
    real value;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "dulcet_echo_model: no +model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dulcet_echo_model: cannot open %s", path);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      if (blank_line(line)) continue;

      // A trailing word makes the count 4, and a missing value leaves it below 3.
      rest = "";
      count = $sscanf(line, "%s %s %f %s", name, equals, value, rest);
      if (count != 3 || equals != "=")
        $fatal(1, "dulcet_echo_model: %s line %0d is not 'name = number': %s", path, line_number, line);
      index = param_index(name);
      if (index < 0) $fatal(1, "dulcet_echo_model: %s line %0d: unknown parameter %s", path, line_number, name);
      if (param_given[index]) $fatal(1, "dulcet_echo_model: %s line %0d: %s given twice", path, line_number, name);
      param_value[index] = value;
      param_given[index] = 1'b1;
    end
    $fclose(file);

    for (int i = 0; i < PARAM_COUNT; i++)
      if (!param_given[i]) $fatal(1, "dulcet_echo_model: %s lacks parameter %s", path, PARAM_NAMES[i]);
    if (param("pole_hz") <= 0.0 || param("block_freq_hz") <= 0.0 || param("avdd_v") <= 0.0)
      $fatal(1, "dulcet_echo_model: %s: pole_hz, block_freq_hz and avdd_v must be positive", path);
    if (param("noise_nv") < 0.0) $fatal(1, "dulcet_echo_model: %s: noise_nv is negative", path);
  endtask

  // SEQUENCER
  logic en, enb, clamp, fast, settle;
  logic [1:0] c1, c2, c3;
  logic [5:0] tap;

  dulcet_ctrl sequencer (
      .CLK(CLK), .PD(PD), .GAIN(GAIN), .EN(en), .ENB(enb), .CLAMP(clamp), .FAST(fast),
      .SETTLE(settle), .READY(READY), .C1(c1), .C2(c2), .C3(c3), .TAP(tap)
  );

  // MODEL PARAMETERS
  real avdd, vocm, offset_v, gm_in, block_freq, pole_freq, hd3_code0_dbc, hd3_code40_dbc, noise_density;
  real cell_a1[1:3], cell_a2[1:3], cell_a4[1:3];
  real r_tap[0:5];

  task automatic load_params();
    avdd           = param("avdd_v");
    vocm           = param("vocm_v");
    offset_v       = param("offset_mv") * 1e-3;
    gm_in          = param("gm_in_us") * 1e-6;
    block_freq     = param("block_freq_hz");
    pole_freq      = param("pole_hz");
    hd3_code0_dbc  = param("hd3_code0_dbc");
    hd3_code40_dbc = param("hd3_code40_dbc");
    noise_density  = param("noise_nv") * 1e-9;
    for (int stage = 1; stage <= 3; stage++) begin
      cell_a1[stage] = param($sformatf("cell%0d_a1", stage));
      cell_a2[stage] = param($sformatf("cell%0d_a2", stage));
      cell_a4[stage] = param($sformatf("cell%0d_a4", stage));
    end
    for (int i = 0; i < 6; i++) r_tap[i] = param($sformatf("r_tap%0d_ohm", i));
  endtask

  // GAIN PER SETTING
  // The units add, so D1 alone (never set by the sequencer) gives a1 + a4 - a2.
  function automatic real cell_gain(input int stage, input logic [1:0] bits);
    return cell_a1[stage] + (bits[0] ? cell_a2[stage] - cell_a1[stage] : 0.0)
         + (bits[1] ? cell_a4[stage] - cell_a2[stage] : 0.0);
  endfunction

  function automatic int cell_steps(input logic [1:0] bits);
    return int'(bits[0]) + int'(bits[1]);
  endfunction

  function automatic int tap_index(input logic [5:0] onehot);
    int found;
    found = -1;
    for (int i = 0; i < 6; i++) begin
      if (onehot[i] === 1'b1) begin
        if (found >= 0) return -1;
        found = i;
      end else if (onehot[i] !== 1'b0) return -1;
    end
    return found;
  endfunction

  // Block gains are read at block_freq, where the output pole already takes its share, so that
  // share is put back before the model's own pole.
  function automatic real gain_at_dc(input int tap_now);
    real ratio;
    ratio = block_freq / pole_freq;
    return gm_in * cell_gain(1, c1) * cell_gain(2, c2) * cell_gain(3, c3) * r_tap[tap_now]
         * $sqrt(1.0 + ratio * ratio);
  endfunction

  // OUTPUT-REFERRED CUBIC
  // out = y - b3 y^3, so HD3 = b3 Y^2 / 4 at a peak Y. log(b3) is interpolated linearly in the
  // code between its values at codes 0 and 40, that is, HD3 in dBc is linear in the code.
  function automatic real cubic_coefficient(input int code);
    real b3_code0, b3_code40, share;
    b3_code0  = 4.0 * 10.0 ** (hd3_code0_dbc / 20.0) / (HD3_PEAK_V * HD3_PEAK_V);
    b3_code40 = 4.0 * 10.0 ** (hd3_code40_dbc / 20.0) / (HD3_PEAK_V * HD3_PEAK_V);
    share = real'(code) / 40.0;
    return $exp((1.0 - share) * $ln(b3_code0) + share * $ln(b3_code40));
  endfunction

  // Past its turning point the cubic holds its peak, so an overdrive saturates instead of folding back.
  function automatic real compress(input real y, input real b3);
    real knee;
    knee = 1.0 / $sqrt(3.0 * b3);
    if (y > knee) return knee - b3 * knee ** 3;
    if (y < -knee) return -(knee - b3 * knee ** 3);
    return y - b3 * y ** 3;
  endfunction

  function automatic real clip(input real v, input real low, input real high);
    return (v < low) ? low : (v > high) ? high : v;
  endfunction

  // ANALOG PATH
  real pole_state = 0.0;        // differential output before the cubic, V
  real noise_sigma_v;
  real input_v, output_v;
  int  noise_seed;
  int  code_now, tap_now;
  bit  vref_warned = 1'b0;

  initial begin
    VOUTP = 0.0;
    VOUTN = 0.0;
    read_params();
    load_params();
    if (!$value$plusargs("model_seed=%d", noise_seed)) noise_seed = 1;

    // White input-referred noise over the update's Nyquist band, at its code-40 density for every
    // code. The density is an estimate from .noise, since ngspice's devices are silent in transient.
    // A density of 0 turns it off.
    noise_sigma_v = noise_density * $sqrt(1.0 / (2.0 * STEP_NS * 1e-9));

    forever begin
      #(STEP_NS);
      step_analog();
    end
  end

  task automatic step_analog();
    real alpha, b3, noise_v;

    // While EN is low (power-down and the synchroniser's clocks) the pins are pulled to AVSS, and
    // the clamp ties them to VOCM.
    if (en !== 1'b1) begin
      pole_state = 0.0;
      VOUTP = 0.0;
      VOUTN = 0.0;
      return;
    end
    if (clamp !== 1'b0) begin
      pole_state = 0.0;
      VOUTP = vocm;
      VOUTN = vocm;
      return;
    end

    tap_now = tap_index(tap);
    if (tap_now < 0) $fatal(1, "dulcet_echo_model: TAP %b is not one-hot while running", tap);
    if ((^{c1, c2, c3}) === 1'bx)
      $fatal(1, "dulcet_echo_model: cell bits %b %b %b unknown while running", c1, c2, c3);
    code_now = 6 * (cell_steps(c1) + cell_steps(c2) + cell_steps(c3)) + tap_now;
    if (!vref_warned && (VREF < 0.95 * VREF_NOMINAL || VREF > 1.05 * VREF_NOMINAL)) begin
      $display("dulcet_echo_model: warning: VREF = %.3f V against %.2f V, which moves the bias currents but not the gain",
               VREF, VREF_NOMINAL);
      vref_warned = 1'b1;
    end

    // Input, blanked while FAST is high
    noise_v = 0.0;
    if (noise_sigma_v > 0.0) noise_v = noise_sigma_v * real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6;
    input_v = (fast === 1'b1) ? noise_v : VINP - VINN + noise_v;

    // One pole
    alpha = 1.0 - $exp(-2.0 * 3.141592653589793 * pole_freq * STEP_NS * 1e-9);
    pole_state += alpha * (gain_at_dc(tap_now) * input_v - pole_state);

    // Distortion, offset and rails
    b3 = cubic_coefficient(code_now);
    output_v = compress(pole_state, b3) + offset_v;
    VOUTP = clip(vocm + output_v / 2.0, 0.0, avdd);
    VOUTN = clip(vocm - output_v / 2.0, 0.0, avdd);
  endtask

endmodule
