// Power-down, wake-up and gain-code sequencer of the dulcet-echo VGA.
`timescale 1ns / 1ps

module dulcet_ctrl (
    input  logic       CLK,
    input  logic       PD,       // asynchronous, 1 = power down
    input  logic [5:0] GAIN,     // dB, sampled on CLK
    output logic       EN,
    output logic       ENB,
    output logic       CLAMP,
    output logic       FAST,
    output logic       SETTLE,   // gain cells' bank filters shorted
    output logic       READY,
    output logic [1:0] C1,       // {d1, d0} of gain cell 1
    output logic [1:0] C2,
    output logic [1:0] C3,
    output logic [5:0] TAP       // one-hot fine tap
);

  localparam int CLAMP_CYCLES = 30;
  localparam int FAST_CYCLES = 10;
  localparam int SETTLE_CYCLES = 25;      // after EN, so SETTLE falls 27 clocks after PD release
  localparam int STEP_SETTLE_CYCLES = 8;  // first clocks of FAST after a coarse step
  localparam logic [5:0] MAX_GAIN = 6'd40;

  // RESET
  // PD itself. always_comb runs once at time zero, after the registers wait on its edge, so in
  // simulation PD held high from the start resets them as its level does in the circuit, where no
  // clock edge comes while PD is high.
  logic pd_reset;

  always_comb pd_reset = PD;

  // CLOCK STOP
  // PD holds the free clock high, so no cell switches with CLK in power-down. Release leaves it high
  // until CLK next falls, so the synchroniser's first edge is the first rising edge of CLK after it.
  logic free_clk;

  dulcet_clock_stop clock_stop (
      .CLK (CLK),
      .STOP(PD),
      .SCLK(free_clk)
  );

  // SYNCHRONISER
  // Runs on the free clock, so PD release is seen while the rest is gated off.
  logic sync_first, sync_second;

  always_ff @(posedge free_clk or posedge pd_reset) begin
    if (pd_reset) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
      ENB         <= 1'b1;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
      ENB         <= ~sync_first;
    end
  end

  assign EN = sync_second;

  // CLOCK GATE
  logic gated_clk;

  dulcet_clock_gate clock_gate (
      .CLK (free_clk),
      .GATE(sync_second),
      .GCLK(gated_clk)
  );

  // GAIN LAW
  logic [5:0] gain_sampled;
  logic [5:0] gain_code;
  logic [2:0] coarse_steps;
  logic [2:0] fine_step;
  logic [1:0] cell1_steps, cell2_steps, cell3_steps;
  logic [1:0] cell1_bits, cell2_bits, cell3_bits;
  logic [5:0] tap_onehot;

  function automatic logic [1:0] cell_bits(input logic [1:0] steps);
    case (steps)
      2'd0:    return 2'b00;
      2'd1:    return 2'b01;
      default: return 2'b11;
    endcase
  endfunction

  always_comb begin
    gain_code    = (gain_sampled > MAX_GAIN) ? MAX_GAIN : gain_sampled;
    coarse_steps = 3'(gain_code / 6);
    fine_step    = 3'(gain_code - 6 * coarse_steps);

    // Cell 3 takes coarse steps first, so an upstream offset meets the least gain.
    cell3_steps = (coarse_steps >= 3'd2) ? 2'd2 : coarse_steps[1:0];
    cell2_steps = (coarse_steps >= 3'd4) ? 2'd2 : (coarse_steps >= 3'd2) ? 2'(coarse_steps - 3'd2) : 2'd0;
    cell1_steps = (coarse_steps >= 3'd4) ? 2'(coarse_steps - 3'd4) : 2'd0;

    cell1_bits = cell_bits(cell1_steps);
    cell2_bits = cell_bits(cell2_steps);
    cell3_bits = cell_bits(cell3_steps);
    tap_onehot = 6'b1 << fine_step;
  end

  // SEQUENCE AND OUTPUT REGISTERS
  logic [4:0] clamp_count;
  logic [3:0] fast_count, fast_count_next;
  logic       clamp_next;
  logic       settle_next;
  logic       coarse_change;

  // FAST stays up through the clamp and for FAST_CYCLES clocks after each coarse step. The cells'
  // banks take their DC in the first part of either window, while the input is still blanked, so
  // no bank filter ever holds a part of an echo.
  always_comb begin
    clamp_next      = CLAMP && (clamp_count != 5'(CLAMP_CYCLES - 1));
    coarse_change   = {cell1_bits, cell2_bits, cell3_bits} != {C1, C2, C3};
    fast_count_next = coarse_change ? 4'(FAST_CYCLES) : (fast_count != 4'd0) ? fast_count - 4'd1 : 4'd0;
    settle_next     = (CLAMP && clamp_count < 5'(SETTLE_CYCLES - 1))
                   || (fast_count_next > 4'(FAST_CYCLES - STEP_SETTLE_CYCLES));
  end

  always_ff @(posedge gated_clk or posedge pd_reset) begin
    if (pd_reset) begin
      gain_sampled <= '0;
      clamp_count  <= '0;
      fast_count   <= '0;
      CLAMP        <= 1'b1;
      FAST         <= 1'b1;
      SETTLE       <= 1'b1;
      READY        <= 1'b0;
      C1           <= '0;
      C2           <= '0;
      C3           <= '0;
      TAP          <= '0;
    end else begin
      gain_sampled <= GAIN;
      C1           <= cell1_bits;
      C2           <= cell2_bits;
      C3           <= cell3_bits;
      TAP          <= tap_onehot;
      clamp_count  <= CLAMP ? clamp_count + 5'd1 : clamp_count;
      CLAMP        <= clamp_next;
      READY        <= !clamp_next;
      fast_count   <= fast_count_next;
      FAST         <= clamp_next || (fast_count_next != 4'd0);
      SETTLE       <= settle_next;
    end
  end

endmodule

// Clock gate: the kit's integrated cell in synthesis, its latch-and-gate behaviour in simulation.
module dulcet_clock_gate (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate_cell (
      .CLK (CLK),
      .GATE(GATE),
      .GCLK(GCLK)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!CLK) enable_latched = GATE;
  end

  assign GCLK = CLK & enable_latched;
`endif

endmodule

// Clock stop: the kit's OR gate in synthesis, held high by STOP; CLK on the input beside the supply,
// so the gate's inner node stays charged while STOP is high.
module dulcet_clock_stop (
    input  logic CLK,
    input  logic STOP,
    output logic SCLK
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__or2_1 stop_cell (
      .A(CLK),
      .B(STOP),
      .X(SCLK)
  );
`else
  assign SCLK = CLK | STOP;
`endif

endmodule
