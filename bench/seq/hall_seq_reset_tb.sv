`timescale 1ns / 1ps

module hall_seq_reset_tb;

    localparam real PERIOD = 10_000.0;
    localparam real HALF = PERIOD / 2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ph0, ph1, ph2, ph3, trk, xfer, rint, sh, valid;

    bit armed = 1'b0;
    int unknowns = 0;
    int looks = 0;

    // rst_n is held low from time zero, with no edge. the flops clear only on a falling
    // edge of their own reset, although a real flop clears on the level, so the sequencer
    // runs in its d_cosim wrapper as in the whole-circuit benches. the wrapper's 1 ns high
    // at start gives that edge, and from 2 ns on every output must be 0 or 1
    hall_seq_cosim seq (.clk(clk), .rst_n(rst_n), .ph0(ph0), .ph1(ph1), .ph2(ph2), .ph3(ph3),
                        .trk(trk), .xfer(xfer), .rint(rint), .sh(sh), .valid(valid));

    task automatic look(input string when);
        logic [8:0] levels;
        int bits;
        levels = {ph0, ph1, ph2, ph3, trk, xfer, rint, sh, valid};
        bits = 0;
        foreach (levels[i]) if ($isunknown(levels[i])) bits++;
        looks++;
        unknowns += bits;
        if (bits > 0) $display("unknown at %0.3f us %s: ph0 to valid %b", $realtime / 1000.0, when, levels);
    endtask

    // clock, first rising edge at 5 us
    initial begin
        #(HALF);
        forever begin
            clk = 1'b1;
            #(HALF);
            clk = 1'b0;
            #(HALF);
        end
    end

    // looks
    always @(posedge clk) if (armed) begin
        #1;
        look("after a rising clock edge");
    end

    always @(negedge clk) if (armed) begin
        #1;
        look("after a falling clock edge");
    end

    always @(rst_n) if (armed) begin
        #1;
        look(rst_n ? "after release" : "after reset");
    end

    always @(ph0 or ph1 or ph2 or ph3 or trk or xfer or rint or sh or valid)
        if (armed) look("as an output moved");

    initial begin
        #2;
        armed = 1'b1;
        look("after the reset edge");

        // held through three clock periods, released while clk is low
        #(3 * PERIOD + 1000);
        rst_n = 1'b1;
        #(5 * 4 * PERIOD);

        // second reset while clk is high, released while clk is high
        @(posedge clk);
        #1000 rst_n = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        #(3 * 4 * PERIOD);

        $display("looks %0d", looks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
