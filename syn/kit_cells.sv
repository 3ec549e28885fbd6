// Port declaration of the kit's clock-gating cell, read as a black box by synthesis.
(* blackbox *)
module sky130_fd_sc_hd__dlclkp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
endmodule
