// Port declarations of the kit's clock-gating cell and of the OR gate that stops the clock, read as black
// boxes by synthesis.
(* blackbox *)
module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
endmodule

(* blackbox *)
module sky130_fd_sc_hd__or2_1 (
    input  logic A,
    input  logic B,
    output logic X
);
endmodule
