// Self-checking testbench of the real-number model and its sequencer: wake-up, gain law, FAST and gain steps.
`timescale 1ns / 1ps

module dulcet_echo_model_tb;

  localparam real PERIOD = 20.0;             // ns, 50 MHz
  localparam real PI = 3.141592653589793;
  localparam real SIGNAL_HZ = 10e6;
  localparam real SIGNAL_PERIOD = 100.0;     // ns
  localparam real SAMPLE_STEP = 1.0;         // ns, output sampling
  localparam real INPUT_STEP = 0.25;         // ns, input update
  localparam real INPUT_CM = 0.9;            // V
  localparam real OUTPUT_PEAK = 0.1;         // V differential, low enough that the cubic barely moves the fundamental
  localparam real GAIN_TOLERANCE_DB = 0.3;
  localparam real NOISE_SHARE = 0.005;       // allowed 1-sigma amplitude error from the model's noise
  localparam int  MIN_PERIODS = 4;
  localparam int  MAX_PERIODS = 400;
  localparam int  WAKE_CLOCKS = 32;          // rising edges from PD release to READY
  localparam int  FAST_CLOCKS = 10;
  localparam int  MAX_CODE = 40;
  localparam real TIME_LIMIT = 5e6;          // ns, beyond 72 windows of MAX_PERIODS

  // PARAMETER FILE
  // Only the names that the checks need are kept. The model itself rejects unknown or repeated names.
  localparam int PARAM_COUNT = 19;
  string PARAM_NAMES[PARAM_COUNT] = '{
      "vocm_v", "gm_in_us",
      "cell1_a1", "cell1_a2", "cell1_a4",
      "cell2_a1", "cell2_a2", "cell2_a4",
      "cell3_a1", "cell3_a2", "cell3_a4",
      "r_tap0_ohm", "r_tap1_ohm", "r_tap2_ohm", "r_tap3_ohm", "r_tap4_ohm", "r_tap5_ohm",
      "block_freq_hz", "pole_hz"
  };

  real param_value[PARAM_COUNT];
  bit  param_given[PARAM_COUNT];
  real noise_nv = 0.0;

  function automatic real param(input string name);
    for (int i = 0; i < PARAM_COUNT; i++) if (PARAM_NAMES[i] == name) return param_value[i];
    $fatal(1, "dulcet_echo_model_tb: no parameter %s", name);
    return 0.0;
  endfunction

  task automatic read_params();
    string path, line, name, equals, rest;
    int file, count, line_number;
    real value;
    bit blank;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "dulcet_echo_model_tb: no +model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dulcet_echo_model_tb: cannot open %s", path);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      blank = 1'b1;
      for (int i = 0; i < line.len() && blank; i++) begin
        if (line[i] == "#") break;
        if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") blank = 1'b0;
      end
      if (blank) continue;

      rest = "";
      count = $sscanf(line, "%s %s %f %s", name, equals, value, rest);
      if (count != 3 || equals != "=")
        $fatal(1, "dulcet_echo_model_tb: %s line %0d is not 'name = number': %s", path, line_number, line);
      if (name == "noise_nv") noise_nv = value;
      for (int i = 0; i < PARAM_COUNT; i++)
        if (PARAM_NAMES[i] == name) begin
          param_value[i] = value;
          param_given[i] = 1'b1;
        end
    end
    $fclose(file);

    for (int i = 0; i < PARAM_COUNT; i++)
      if (!param_given[i]) $fatal(1, "dulcet_echo_model_tb: %s lacks parameter %s", path, PARAM_NAMES[i]);
    if (param("pole_hz") <= 0.0 || param("block_freq_hz") <= 0.0)
      $fatal(1, "dulcet_echo_model_tb: %s: pole_hz and block_freq_hz must be positive", path);
  endtask

  // DEVICE UNDER TEST
  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic [5:0] gain = 6'd0;
  real        vinp = INPUT_CM, vinn = INPUT_CM, vref = 1.2;
  real        voutp, voutn;
  logic       ready;

  dulcet_echo_model dut (
      .VINP(vinp), .VINN(vinn), .VREF(vref), .VOUTP(voutp), .VOUTN(voutn),
      .CLK(clk), .PD(pd), .GAIN(gain), .READY(ready)
  );

  wire       en    = dut.sequencer.EN;
  wire       clamp = dut.sequencer.CLAMP;
  wire       fast  = dut.sequencer.FAST;
  wire [1:0] c1    = dut.sequencer.C1;
  wire [1:0] c2    = dut.sequencer.C2;
  wire [1:0] c3    = dut.sequencer.C3;
  wire [5:0] tap   = dut.sequencer.TAP;

  always #(PERIOD / 2) clk = ~clk;

  int  failures = 0;
  int  unknowns = 0;
  real worst_error_db = 0.0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.2f ns: %s", $realtime, what);
  endtask

  // EXPECTED GAIN LAW
  // Written out from the gain law, independently of the sequencer's arithmetic.
  function automatic int saturated(input int code);
    return (code > MAX_CODE) ? MAX_CODE : code;
  endfunction

  function automatic int coarse_of(input int code);
    int coarse;
    coarse = 0;
    while (coarse < 6 && 6 * (coarse + 1) <= saturated(code)) coarse++;
    return coarse;
  endfunction

  function automatic int fine_of(input int code);
    return saturated(code) - 6 * coarse_of(code);
  endfunction

  // Cell 3 takes the coarse steps first, then cell 2, then cell 1.
  function automatic int steps_of(input int code, input int stage);
    int coarse;
    coarse = coarse_of(code);
    case (stage)
      3:       return (coarse > 2) ? 2 : coarse;
      2:       return (coarse > 4) ? 2 : (coarse > 2) ? coarse - 2 : 0;
      default: return (coarse > 4) ? coarse - 4 : 0;
    endcase
  endfunction

  function automatic logic [1:0] bits_of(input int steps);
    case (steps)
      0:       return 2'b00;
      1:       return 2'b01;
      default: return 2'b11;
    endcase
  endfunction

  function automatic logic [11:0] switches_of(input int code);
    return {bits_of(steps_of(code, 1)), bits_of(steps_of(code, 2)), bits_of(steps_of(code, 3)),
            6'(1 << fine_of(code))};
  endfunction

  function automatic real cell_gain(input int stage, input int steps);
    return param($sformatf("cell%0d_a%0d", stage, 1 << steps));
  endfunction

  // Block gains are read at block_freq_hz, so the pole's share there is exchanged for its share at the signal.
  function automatic real expected_gain_db(input int code);
    real product, at_block, at_signal;
    product = param("gm_in_us") * 1e-6 * param($sformatf("r_tap%0d_ohm", fine_of(code)));
    for (int stage = 1; stage <= 3; stage++) product *= cell_gain(stage, steps_of(code, stage));
    at_block  = param("block_freq_hz") / param("pole_hz");
    at_signal = SIGNAL_HZ / param("pole_hz");
    return 20.0 * $log10(product) + 10.0 * $log10((1.0 + at_block * at_block) / (1.0 + at_signal * at_signal));
  endfunction

  function automatic real pole_settle_ns();
    real settle;
    settle = 12.0 / (2.0 * PI * param("pole_hz")) * 1e9;
    return (settle < 10.0) ? 10.0 : settle;
  endfunction

  function automatic real output_noise_rms(input int code);
    return noise_nv * 1e-9 * 10.0 ** (real'(saturated(code)) / 20.0) * $sqrt(PI / 2.0 * param("pole_hz"));
  endfunction

  // Enough whole periods that the model's noise moves the amplitude by NOISE_SHARE at one sigma.
  function automatic int window_periods(input int code, input real peak);
    real density, seconds;
    int periods;
    density = noise_nv * 1e-9 * 10.0 ** (real'(saturated(code)) / 20.0);
    seconds = (density / (NOISE_SHARE * peak)) ** 2;
    periods = $rtoi(seconds / (SIGNAL_PERIOD * 1e-9)) + 1;
    return (periods < MIN_PERIODS) ? MIN_PERIODS : (periods > MAX_PERIODS) ? MAX_PERIODS : periods;
  endfunction

  // INPUT SINE
  // Updated between the model's own steps, so neither reads a half-written value.
  real input_peak = 0.0;     // V differential

  initial begin
    #(INPUT_STEP / 2);
    forever begin
      vinp = INPUT_CM + 0.5 * input_peak * $sin(2.0 * PI * SIGNAL_HZ * $realtime * 1e-9);
      vinn = INPUT_CM - 0.5 * input_peak * $sin(2.0 * PI * SIGNAL_HZ * $realtime * 1e-9);
      #(INPUT_STEP);
    end
  end

  task automatic drive_for(input int code);
    input_peak = OUTPUT_PEAK / 10.0 ** (real'(saturated(code)) / 20.0);
  endtask

  // AMPLITUDE
  // Quadrature sums over whole periods of the signal, so the output's DC drops out.
  real sum_sine, sum_cosine;
  int  sum_count;

  task automatic amplitude_clear();
    sum_sine = 0.0;
    sum_cosine = 0.0;
    sum_count = 0;
  endtask

  task automatic amplitude_add(input real value, input real time_ns);
    sum_sine += value * $sin(2.0 * PI * SIGNAL_HZ * time_ns * 1e-9);
    sum_cosine += value * $cos(2.0 * PI * SIGNAL_HZ * time_ns * 1e-9);
    sum_count++;
  endtask

  function automatic real amplitude_result();
    if (sum_count == 0) return 0.0;
    return 2.0 / sum_count * $sqrt(sum_sine * sum_sine + sum_cosine * sum_cosine);
  endfunction

  task automatic measure_output(input int periods, output real peak);
    int samples;
    samples = $rtoi(periods * SIGNAL_PERIOD / SAMPLE_STEP + 0.5);
    amplitude_clear();
    for (int sample = 0; sample < samples; sample++) begin
      amplitude_add(voutp - voutn, $realtime);
      #(SAMPLE_STEP);
    end
    peak = amplitude_result();
  endtask

  // Known signals first: a sine with DC and a third harmonic, twice its size, and DC alone.
  task automatic check_amplitude_estimator();
    real time_ns, result;
    for (int scale = 1; scale <= 2; scale++) begin
      amplitude_clear();
      for (int sample = 0; sample < 400; sample++) begin
        time_ns = 3.7 + sample * SAMPLE_STEP;
        amplitude_add(0.35 + scale * 0.08 * $sin(2.0 * PI * SIGNAL_HZ * time_ns * 1e-9 + 0.7)
                      + 0.01 * $sin(6.0 * PI * SIGNAL_HZ * time_ns * 1e-9), time_ns);
      end
      result = amplitude_result();
      if (result < scale * 0.08 * 0.9999 || result > scale * 0.08 * 1.0001)
        fail($sformatf("amplitude estimator reads %g for a sine of %g", result, scale * 0.08));
    end
    amplitude_clear();
    for (int sample = 0; sample < 400; sample++) amplitude_add(0.6, sample * SAMPLE_STEP);
    if (amplitude_result() > 1e-9) fail($sformatf("amplitude estimator reads %g for DC", amplitude_result()));
  endtask

  task automatic check_gain(input int code, input string when);
    real peak, measured_db, error_db;
    measure_output(window_periods(code, input_peak * 10.0 ** (real'(saturated(code)) / 20.0)), peak);
    if (peak <= 0.0) begin
      fail($sformatf("%s: code %0d gives no output", when, code));
      return;
    end
    measured_db = 20.0 * $log10(peak / input_peak);
    error_db = measured_db - expected_gain_db(code);
    if ((error_db < 0.0 ? -error_db : error_db) > (worst_error_db < 0.0 ? -worst_error_db : worst_error_db))
      worst_error_db = error_db;
    if (error_db > GAIN_TOLERANCE_DB || error_db < -GAIN_TOLERANCE_DB)
      fail($sformatf("%s: code %0d gain %.3f dB, expected %.3f dB", when, code, measured_db, expected_gain_db(code)));
  endtask

  // UNKNOWNS
  // PD rises half a nanosecond in, as at power-up, since a variable's initial value makes no edge
  // for the asynchronous reset. From then on nothing may be unknown or NaN.
  initial begin
    #(SAMPLE_STEP / 2) pd = 1'b1;
    #(SAMPLE_STEP / 2);
    forever begin
      if ((^{ready, en, clamp, fast, c1, c2, c3, tap}) === 1'bx || voutp != voutp || voutn != voutn
          || voutp > 1e3 || voutp < -1e3 || voutn > 1e3 || voutn < -1e3) begin
        unknowns++;
        if (unknowns <= 10)
          $display("UNKNOWN at %.2f ns: ready=%b en=%b clamp=%b fast=%b c=%b %b %b tap=%b voutp=%g voutn=%g",
                   $realtime, ready, en, clamp, fast, c1, c2, c3, tap, voutp, voutn);
      end
      #(SAMPLE_STEP);
    end
  end

  // READY moves only on a rising clock edge, or at once with PD.
  realtime last_edge = -1.0;

  always @(posedge clk) last_edge = $realtime;

  always @(ready) if (!pd && $realtime != last_edge) fail($sformatf("READY moved to %b between clock edges", ready));

  // EVERY CLOCK
  // With the gated clock running, CLAMP and READY are complements, the switches follow the code
  // sampled one edge earlier, and FAST is high with CLAMP and for FAST_CLOCKS edges after the
  // coarse bits change.
  int          gain_before = 0;      // GAIN at the previous edge
  logic [11:0] switches_before;
  bit          gated_before = 1'b0;  // gated clock runs at this edge
  bit          history = 1'b0;       // two gated edges seen since PD
  int          fast_left = 0;

  always @(posedge clk) begin
    int sampled;
    bit gated;
    sampled = gain_before;
    gain_before = gain;
    gated = gated_before;
    #1;
    gated_before = (en === 1'b1);
    if (pd) begin
      history = 1'b0;
      fast_left = 0;
      if (ready !== 1'b0 || clamp !== 1'b1 || fast !== 1'b1) fail("PD does not hold CLAMP, FAST and READY");
      if (voutp != voutn) fail($sformatf("output not at rest in PD: %g %g", voutp, voutn));
    end else if (gated) begin
      if (ready !== !clamp) fail($sformatf("READY %b with CLAMP %b", ready, clamp));
      if (clamp === 1'b1 && (voutp != param("vocm_v") || voutn != param("vocm_v")))
        fail($sformatf("output not held at VOCM under CLAMP: %g %g", voutp, voutn));
      if (history) begin
        if ({c1, c2, c3} !== switches_before[11:6]) fast_left = FAST_CLOCKS;
        if (fast !== (clamp === 1'b1 || fast_left > 0))
          fail($sformatf("FAST %b with CLAMP %b and %0d clocks left after a coarse step", fast, clamp, fast_left));
        if (fast_left > 0) fast_left--;
        if ({c1, c2, c3, tap} !== switches_of(sampled))
          fail($sformatf("switches %b %b %b tap %b, expected %b for code %0d sampled one edge earlier",
                         c1, c2, c3, tap, switches_of(sampled), sampled));
      end
      if (ready === 1'b1) begin
        if ($countones(tap) != 1 || (^tap) === 1'bx) fail($sformatf("tap %b is not one-hot", tap));
        if (c1 === 2'b10 || c2 === 2'b10 || c3 === 2'b10) fail($sformatf("cell bits %b %b %b", c1, c2, c3));
      end
      history = 1'b1;
    end
    switches_before = {c1, c2, c3, tap};
  end

  // WAKE-UP
  // PD is released at a given time after a rising edge, and READY must rise on exactly the
  // WAKE_CLOCKS-th edge after that. PD asserted again at another phase drops READY at once.
  task automatic wake_up(input real release_ns, input real assert_ns);
    int edges;
    @(posedge clk);
    #(release_ns);
    pd = 1'b0;
    edges = 0;
    while (edges < WAKE_CLOCKS + 5 && ready !== 1'b1) begin
      @(posedge clk);
      edges++;
      #(PERIOD / 4);
      if (edges < WAKE_CLOCKS && ready !== 1'b0) fail($sformatf("READY at edge %0d after PD release", edges));
    end
    if (edges != WAKE_CLOCKS)
      fail($sformatf("PD released %.1f ns after an edge: READY after %0d edges, expected %0d", release_ns, edges,
                     WAKE_CLOCKS));

    repeat (3) @(posedge clk);
    #(assert_ns);
    pd = 1'b1;
    #0.01;
    if (ready !== 1'b0) fail($sformatf("READY %b just after PD asserted %.1f ns after an edge", ready, assert_ns));
    #(2 * INPUT_STEP);
    if (voutp != voutn) fail($sformatf("output not at rest %.2f ns after PD: %g %g", 2 * INPUT_STEP, voutp, voutn));
    repeat (3) @(posedge clk);
  endtask

  // GAIN CHANGE
  // The switches take a new code on the second edge. FAST, if raised, must then fall and the pole settle.
  task automatic set_gain(input int code);
    @(posedge clk);
    #2 gain = 6'(code);
    drive_for(code);
    repeat (2) @(posedge clk);
    #1;
    if ({c1, c2, c3, tap} !== switches_of(code))
      fail($sformatf("code %0d: switches %b %b %b tap %b, expected %b", code, c1, c2, c3, tap, switches_of(code)));
  endtask

  task automatic wait_settled();
    int edges;
    edges = 0;
    while (fast === 1'b1 && edges <= FAST_CLOCKS + 2) begin
      @(posedge clk);
      #1 edges++;
    end
    if (fast !== 1'b0) fail("FAST does not fall after a gain change");
    #(pole_settle_ns());
  endtask

  // ECHO WITH A GAIN STEP
  // The sine runs through the step; the output must stay within the larger of the two gains and
  // read the new gain once FAST has fallen and the pole has settled.
  task automatic step_during_echo(input int from_code, input int to_code);
    real bound;
    int fast_edges, higher;
    bit coarse;
    coarse = switches_of(from_code) >> 6 != switches_of(to_code) >> 6;

    @(posedge clk);
    #2 gain = 6'(from_code);
    input_peak = OUTPUT_PEAK / 10.0 ** (real'(saturated(from_code > to_code ? from_code : to_code)) / 20.0);
    repeat (3) @(posedge clk);
    wait_settled();
    check_gain(from_code, $sformatf("echo before the step to %0d", to_code));

    @(posedge clk);
    #7.3 gain = 6'(to_code);
    higher = from_code > to_code ? from_code : to_code;
    bound = 1.2 * OUTPUT_PEAK * 10.0 ** ((expected_gain_db(higher) - real'(saturated(higher))) / 20.0)
          + 5.0 * output_noise_rms(higher);
    fast_edges = 0;
    repeat (FAST_CLOCKS + 3) begin
      @(posedge clk);
      for (int sample = 0; sample < PERIOD / SAMPLE_STEP - 1; sample++) begin
        #(SAMPLE_STEP);
        if (voutp - voutn > bound || voutn - voutp > bound)
          fail($sformatf("step %0d to %0d: output %g V beyond %g V", from_code, to_code, voutp - voutn, bound));
        if (sample == 0 && fast === 1'b1) fast_edges++;
      end
    end
    if (fast_edges != (coarse ? FAST_CLOCKS : 0))
      fail($sformatf("step %0d to %0d: FAST high for %0d clocks", from_code, to_code, fast_edges));
    if (fast !== 1'b0) fail($sformatf("step %0d to %0d: FAST still high", from_code, to_code));
    #(pole_settle_ns());
    check_gain(to_code, $sformatf("echo after the step from %0d", from_code));
  endtask

  // STIMULUS
  initial begin
    read_params();
    check_amplitude_estimator();

    #(PERIOD * 2.3);
    if (en !== 1'b0 || ready !== 1'b0 || clamp !== 1'b1) fail("reset state");

    // Wake-up at five release phases, each PD assertion at another phase.
    wake_up(0.5, 10.0);
    wake_up(5.0, 15.0);
    wake_up(10.0, 19.5);
    wake_up(15.0, 0.5);
    wake_up(19.5, 5.0);

    // Every code, with the sine running.
    @(posedge clk);
    #3 pd = 1'b0;
    repeat (WAKE_CLOCKS + 1) @(posedge clk);
    if (ready !== 1'b1) fail("READY not raised for the code sweep");
    for (int code = 0; code < 64; code++) begin
      set_gain(code);
      wait_settled();
      check_gain(code, "sweep");
    end

    // Coarse steps down, a coarse step inside another's FAST window, and a fine step.
    set_gain(3);
    set_gain(17);
    @(posedge clk);
    #2 gain = 6'd18;
    repeat (3) @(posedge clk);
    #2 gain = 6'd24;
    repeat (2 * FAST_CLOCKS) @(posedge clk);
    #2 gain = 6'd25;
    repeat (2 * FAST_CLOCKS) @(posedge clk);

    // Gain steps while an echo runs.
    step_during_echo(22, 30);
    step_during_echo(30, 31);
    step_during_echo(31, 12);
    step_during_echo(40, 63);

    // PD at once in the middle of an echo.
    @(posedge clk);
    #7 pd = 1'b1;
    #0.01;
    if (ready !== 1'b0) fail("READY still high just after PD");
    input_peak = 0.0;
    repeat (3) @(posedge clk);

    report();
  end

  // A hung sequence is a failed check, not a run without end.
  initial begin
    #(TIME_LIMIT);
    fail("time limit reached");
    report();
  end

  task automatic report();
    $display("gain_error_worst_db = %.4f", worst_error_db);
    $display("model_unknowns = %0d", unknowns);
    $display("failures = %0d", failures + unknowns);
    if (failures + unknowns == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  endtask

endmodule
