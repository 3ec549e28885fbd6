// Self-checking testbench of the sequencer: wake-up timing, gain law over all codes, unknown outputs.
`timescale 1ns / 1ps

module dulcet_ctrl_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [5:0] gain = 6'd0;
  logic en, enb, clamp, fast, settle, ready;
  logic [1:0] c1, c2, c3;
  logic [5:0] tap;

  int failures = 0;
  int unknowns = 0;
  int fast_clocks;
  int settle_clocks;

  dulcet_ctrl dut (
      .CLK(clk), .PD(pd), .GAIN(gain), .EN(en), .ENB(enb), .CLAMP(clamp), .FAST(fast),
      .SETTLE(settle), .READY(ready), .C1(c1), .C2(c2), .C3(c3), .TAP(tap)
  );

  always #(PERIOD / 2) clk = ~clk;

  // CHECKS
  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ps: %s", $time, what);
  endtask

  function automatic int cell_gain_steps(input logic [1:0] bits);
    case (bits)
      2'b00:   return 0;
      2'b01:   return 1;
      2'b11:   return 2;
      default: return -1;
    endcase
  endfunction

  // Expected split of a code, written out independently of the design's own arithmetic.
  task automatic check_code(input int code);
    int wanted, coarse, fine, step1, step2, step3, taps_on, tap_index;
    wanted = (code > 40) ? 40 : code;
    coarse = 0;
    while (coarse < 6 && 6 * (coarse + 1) <= wanted) coarse++;
    fine = wanted - 6 * coarse;
    step3 = (coarse > 2) ? 2 : coarse;
    step2 = (coarse > 4) ? 2 : (coarse > 2 ? coarse - 2 : 0);
    step1 = (coarse > 4) ? coarse - 4 : 0;

    taps_on = 0;
    tap_index = -1;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (tap[bit_index]) begin
        taps_on++;
        tap_index = bit_index;
      end

    if (taps_on != 1) fail($sformatf("code %0d: %0d taps on", code, taps_on));
    if (tap_index != fine) fail($sformatf("code %0d: tap %0d, expected %0d", code, tap_index, fine));
    if (cell_gain_steps(c1) != step1) fail($sformatf("code %0d: cell 1 bits %b", code, c1));
    if (cell_gain_steps(c2) != step2) fail($sformatf("code %0d: cell 2 bits %b", code, c2));
    if (cell_gain_steps(c3) != step3) fail($sformatf("code %0d: cell 3 bits %b", code, c3));
    if (6 * (cell_gain_steps(c1) + cell_gain_steps(c2) + cell_gain_steps(c3)) + tap_index != wanted)
      fail($sformatf("code %0d: decoded gain is not %0d dB", code, wanted));
  endtask

  // Every output is checked for X and Z at each falling edge once PD has been applied.
  always @(negedge clk) begin
    if ((^{en, enb, clamp, fast, settle, ready, c1, c2, c3, tap}) === 1'bx) begin
      unknowns++;
      $display("UNKNOWN at %0t ps: en=%b enb=%b clamp=%b fast=%b settle=%b ready=%b c=%b %b %b tap=%b",
               $time, en, enb, clamp, fast, settle, ready, c1, c2, c3, tap);
    end
  end

  // Wake-up from PD: READY rises on exactly the 32nd rising edge after release, and the cells'
  // settle phase ends on the 27th, inside the clamp.
  task automatic wake_and_count(input real release_offset);
    int edges;
    int settle_end;
    pd = 1'b1;
    repeat (3) @(posedge clk);
    #(release_offset);
    pd = 1'b0;
    edges = 0;
    settle_end = 0;
    while (!ready && edges < 100) begin
      @(posedge clk);
      edges++;
      #1;
      if (edges == 2 && !(en && !enb)) fail("EN not raised by the second edge");
      if (edges < 32 && (ready || !clamp || !fast)) fail($sformatf("released early at edge %0d", edges));
      if (!settle && settle_end == 0) settle_end = edges;
      if (settle_end != 0 && settle) fail($sformatf("SETTLE raised again at edge %0d", edges));
    end
    if (edges != 32) fail($sformatf("READY after %0d edges, expected 32", edges));
    if (settle_end != 27) fail($sformatf("SETTLE fell at edge %0d, expected 27", settle_end));
    if (clamp) fail("CLAMP still high with READY");
    if (settle) fail("SETTLE still high with READY");
  endtask

  // STIMULUS
  initial begin
    #(PERIOD * 2.3);
    if (!(clamp && fast && settle && !ready && !en && enb && tap == 0 && c1 == 0 && c2 == 0 && c3 == 0))
      fail("reset state");

    wake_and_count(3.0);
    wake_and_count(PERIOD * 0.8);

    for (int code = 0; code < 64; code++) begin
      @(posedge clk);
      #2 gain = 6'(code);
      repeat (3) @(posedge clk);
      #1 check_code(code);
    end

    // A coarse step raises FAST for ten clocks and SETTLE for the first eight; a fine step
    // raises neither.
    @(posedge clk);
    #2 gain = 6'd17;
    repeat (12) @(posedge clk);
    #2 gain = 6'd18;
    fast_clocks = 0;
    settle_clocks = 0;
    begin
      repeat (20) begin
        @(posedge clk);
        #1 if (fast) fast_clocks++;
        if (settle) begin
          settle_clocks++;
          if (!fast) fail("SETTLE high without FAST");
          if (fast_clocks > 8) fail("SETTLE high in the last clocks of FAST");
        end
      end
      if (fast_clocks != 10) fail($sformatf("FAST high for %0d clocks after a coarse step", fast_clocks));
      if (settle_clocks != 8) fail($sformatf("SETTLE high for %0d clocks after a coarse step", settle_clocks));
    end
    #2 gain = 6'd19;
    repeat (6) begin
      @(posedge clk);
      #1 if (fast || settle) fail("FAST or SETTLE raised by a fine step");
    end

    // PD acts at once, without a clock edge.
    #3 pd = 1'b1;
    #1;
    if (en || !enb || ready || !clamp || !settle || tap != 0) fail("PD did not reset the outputs at once");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    if (failures == 0 && unknowns == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

endmodule
