`timescale 1ns / 1ps

// rtl sequencer as ngspice's d_cosim sees it, one scalar port a bridge bit in
// declaration order
module hall_seq_cosim (
    input  logic clk,
    input  logic rst_n,
    output logic ph0,
    output logic ph1,
    output logic ph2,
    output logic ph3,
    output logic trk,
    output logic xfer,
    output logic rint,
    output logic sh,
    output logic valid
);

    // icarus starts its inputs at 0, so a reset held low from t = 0 gives the
    // flops no negedge and they stay unknown. a 1 ns high at start gives one.
    logic start = 1'b1;
    initial #1 start = 1'b0;

    hall_seq seq (
        .clk   (clk),
        .rst_n (rst_n | start),
        .ph    ({ph3, ph2, ph1, ph0}),
        .trk   (trk),
        .xfer  (xfer),
        .rint  (rint),
        .sh    (sh),
        .valid (valid)
    );

endmodule
