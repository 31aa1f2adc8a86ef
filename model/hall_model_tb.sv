`timescale 1ns / 1ps

// the sequencer and the model, one frame a field value. the field sweeps -15 to
// +15 mT in steps of 1 mT at every trim code unless +field_limit and +field_step say
// otherwise, and each frame's held output is printed as "point CODE FIELD_MT OUT_MINUS_OUTREF"
module hall_model_tb;

    localparam real PERIOD = 10_000.0;
    localparam real READ_IN_HOLD = 14_800.0;   // 4.8 us into phase 1 of the next frame

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] ph;
    logic trk, xfer, rint, sh, valid;
    logic [4:0] trim = 5'd16;
    real field_mt = 0.0;
    real va, out, outref;

    hall_seq seq (.clk(clk), .rst_n(rst_n), .ph(ph), .trk(trk), .xfer(xfer), .rint(rint),
                  .sh(sh), .valid(valid));

    hall_model model (.field_mt(field_mt), .trim(trim), .ph(ph), .trk(trk), .xfer(xfer),
                      .rint(rint), .sh(sh), .va(va), .out(out), .outref(outref));

    // clock as in the transistor benches: first rising edge at 5 us
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // reset pulses high for 1 ns first, so the flops see a falling edge
    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #2999 rst_n = 1'b1;
    end

    initial begin
        int code_first, code_last, last_code, last_field, field_limit, field_step;
        if (!$value$plusargs("code_first=%d", code_first)) code_first = 0;
        if (!$value$plusargs("code_last=%d", code_last)) code_last = 31;
        if (!$value$plusargs("field_limit=%d", field_limit)) field_limit = 15;
        if (!$value$plusargs("field_step=%d", field_step)) field_step = 1;
        if (field_step < 1) $fatal(1, "field_step must be at least 1");

        // reset sets ph[0], which then stays high through the first running phase 0.
        // each field is set at the start of its frame, and the frame before is read
        // 14.8 us later
        @(posedge ph[0]);
        last_code = -1;
        for (int code = code_first; code <= code_last + 1; code++) begin
            for (int field = -field_limit; field <= field_limit; field += field_step) begin
                if (code <= code_last) begin
                    trim = code[4:0];
                    field_mt = field;
                end
                if (last_code >= 0) begin
                    #(READ_IN_HOLD);
                    $display("point %0d %0d %.9e", last_code, last_field, out - outref);
                end
                if (code > code_last) break;
                last_code = code;
                last_field = field;
                @(posedge ph[0]);
            end
        end
        if (valid !== 1'b1) $fatal(1, "valid is not asserted");
        $display("done");
        $finish;
    end

endmodule
