// Tone run of the real-number model over gain codes, recording input and output for the gain measurement.
`timescale 1ns / 1ps

module model_tb;

  localparam real PERIOD = 20.0;          // 50 MHz clock
  localparam real TONE_HZ = 10e6;
  localparam real SAMPLE_NS = 0.25;
  localparam real SETTLE_NS = 300.0;      // FAST after a coarse step, then the pole
  localparam real WINDOW_NS = 500.0;      // five periods
  localparam real OUT_PEAK_V = 0.025;     // nominal differential output, far below the cubic's reach

  real vinp = 0.9, vinn = 0.9, vref = 1.2;
  real voutp, voutn;
  real amplitude = 0.0;
  logic clk = 1'b0;
  logic pd = 1'b1;
  logic [5:0] gain = 6'd0;
  logic ready;

  int first_code, last_code, record;
  string record_path;
  bit recording = 1'b0;

  dulcet_echo_model dut (
      .VINP(vinp), .VINN(vinn), .VREF(vref), .VOUTP(voutp), .VOUTN(voutn),
      .CLK(clk), .PD(pd), .GAIN(gain), .READY(ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  // TONE AND RECORD
  // Inputs move half a step away from the model's own updates, so no update races them.
  initial begin
    #(SAMPLE_NS / 2);
    forever begin
      vinp = 0.9 + amplitude / 2.0 * $sin(2.0 * 3.141592653589793 * TONE_HZ * $realtime * 1e-9);
      vinn = 1.8 - vinp;
      if (recording)
        $fdisplay(record, "%0d %.4f %.9e %.9e", gain, $realtime, vinp - vinn, voutp - voutn);
      #(SAMPLE_NS);
    end
  end

  // CODE SWEEP
  initial begin
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_tb: no +record=PATH given");
    if (!$value$plusargs("first_code=%d", first_code)) first_code = 0;
    if (!$value$plusargs("last_code=%d", last_code)) last_code = 40;
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "model_tb: cannot write %s", record_path);

    gain = 6'(first_code);
    #(100.0) pd = 1'b0;
    fork
      wait (ready === 1'b1);
      #(2000.0) $fatal(1, "model_tb: READY did not rise within 2 us of PD release");
    join_any
    disable fork;

    for (int code = first_code; code <= last_code; code++) begin
      gain = 6'(code);
      amplitude = OUT_PEAK_V * 10.0 ** (-real'(code) / 20.0);
      #(SETTLE_NS);
      recording = 1'b1;
      #(WINDOW_NS);
      recording = 1'b0;
    end
    $fclose(record);
    $finish;
  end

endmodule
