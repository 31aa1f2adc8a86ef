`timescale 1ns / 1ps

module hall_seq (
    input  logic       clk,
    input  logic       rst_n,
    output logic [3:0] ph,
    output logic       trk,
    output logic       xfer,
    output logic       rint,
    output logic       sh,
    output logic       valid
);

    logic [1:0] release_sync;
    logic       running;
    logic       wrapped;
    logic [1:0] phase;
    logic [1:0] next_phase;
    logic       track_rise;
    logic       track_fall;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    // the first running edge starts a whole phase 0 rather than advancing
    assign next_phase = running ? phase + 2'd1 : 2'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            wrapped <= 1'b0;
            phase   <= 2'd0;
            ph      <= 4'b0001;
            sh      <= 1'b1;
            rint    <= 1'b1;
            xfer    <= 1'b0;
            valid   <= 1'b0;
        end else if (running || release_sync[1]) begin
            running <= 1'b1;
            phase   <= next_phase;
            ph      <= 4'b0001 << next_phase;
            sh      <= next_phase == 2'd0;
            rint    <= next_phase == 2'd1;
            xfer    <= next_phase == 2'd2;
            if (running && phase == 2'd3) wrapped <= 1'b1;
            if (wrapped && phase == 2'd0) valid <= 1'b1;
        end
    end

    // track window
    // trk is the xor of a rising-edge and a falling-edge flop, so exactly one
    // input moves at each clock edge and the output can't glitch
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) track_rise <= 1'b0;
        else        track_rise <= track_fall;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) track_fall <= 1'b0;
        else        track_fall <= running ? ~track_rise : track_rise;
    end

    assign trk = track_rise ^ track_fall;

endmodule
