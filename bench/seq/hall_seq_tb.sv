`timescale 1ns / 1ps

module hall_seq_tb;

    localparam real PERIOD = 10_000.0;
    localparam real HALF = PERIOD / 2;
    localparam real READ_IN_HOLD = 14_800.0;   // 4.8 us into phase 1 of the next frame
    localparam real SENSITIVITY = 40.8e-6;     // V per mT and per volt of bias
    localparam real BIAS = 2.0;
    localparam real TOLERANCE = 0.005;
    localparam real FLOOR = 10e-6;
    localparam int  FIRST_RUNNING = 3;         // rising edges after release
    localparam int  FIRST_VALID = FIRST_RUNNING + 5;   // phase 1 of the second frame
    localparam int  FRAMES = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [3:0] ph;
    logic trk, xfer, rint, sh, valid;
    logic [4:0] trim = 5'd16;
    real field_mt = 0.0;
    real va, out, outref;

    int failures = 0;
    int rises = 0;
    real last_edge = 0.0;
    real last_reset = 0.0;
    bit reset_moved = 1'b1;
    int moves [6];

    hall_seq seq (.clk(clk), .rst_n(rst_n), .ph(ph), .trk(trk), .xfer(xfer), .rint(rint),
                  .sh(sh), .valid(valid));

    hall_model model (.field_mt(field_mt), .trim(trim), .ph(ph), .trk(trk), .xfer(xfer),
                      .rint(rint), .sh(sh), .va(va), .out(out), .outref(outref));

    task automatic fail(input string what);
        failures++;
        $display("fail at %0.2f us: %s", $realtime / 1000.0, what);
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

    always @(clk) last_edge = $realtime;

    always @(rst_n) begin
        last_reset = $realtime;
        reset_moved = 1'b1;
    end

    always @(posedge clk or negedge rst_n)
        if (!rst_n) rises <= 0;
        else        rises <= rises + 1;

    // every output moves only at a clock edge or a reset edge
    task automatic moved(input int index, input string name);
        moves[index]++;
        if ($realtime != last_edge && $realtime != last_reset)
            fail($sformatf("%s moved %0.3f us after a clock edge", name, ($realtime - last_edge) / 1000.0));
    endtask

    always @(ph)    moved(0, "ph");
    always @(trk)   moved(1, "trk");
    always @(xfer)  moved(2, "xfer");
    always @(rint)  moved(3, "rint");
    always @(sh)    moved(4, "sh");
    always @(valid) moved(5, "valid");

    typedef struct packed {
        logic [3:0] ph;
        logic       trk;
        logic       xfer;
        logic       rint;
        logic       sh;
        logic       valid;
    } levels_t;

    // ph, trk, xfer, rint, sh, valid
    localparam levels_t IN_RESET = {4'b0001, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};

    // expected outputs, from the rising edges since release and the clock level
    function automatic levels_t expected();
        levels_t want;
        int phase;
        if (!rst_n || rises < FIRST_RUNNING) return IN_RESET;
        phase = (rises - FIRST_RUNNING) % 4;
        want.ph = 4'b0001 << phase;
        want.trk = !clk;
        want.xfer = phase == 2;
        want.rint = phase == 1;
        want.sh = phase == 0;
        want.valid = rises >= FIRST_VALID;
        return want;
    endfunction

    // a level against its expected value, and its moves since the last look against the
    // steps of the expected value. after a reset edge the moves are not counted
    task automatic compare(input string name, input logic [3:0] seen, input logic [3:0] want,
                           input logic [3:0] previous, input int moves, input bit wide);
        if (seen !== want) begin
            if (wide) fail($sformatf("%s %b, expected %b", name, seen, want));
            else      fail($sformatf("%s %b, expected %b", name, seen[0], want[0]));
        end
        if (!reset_moved && moves != (want != previous))
            fail($sformatf("%s moved %0d times in the half period, expected %0d", name, moves, want != previous));
    endtask

    // every output in the middle of every half period
    initial begin
        levels_t want, previous;
        previous = IN_RESET;
        #(HALF / 2);
        forever begin
            want = expected();
            if (ph !== 4'b0001 && ph !== 4'b0010 && ph !== 4'b0100 && ph !== 4'b1000)
                fail($sformatf("ph %b is not one-hot", ph));
            compare("ph", ph, want.ph, previous.ph, moves[0], 1'b1);
            compare("trk", trk, want.trk, previous.trk, moves[1], 1'b0);
            compare("xfer", xfer, want.xfer, previous.xfer, moves[2], 1'b0);
            compare("rint", rint, want.rint, previous.rint, moves[3], 1'b0);
            compare("sh", sh, want.sh, previous.sh, moves[4], 1'b0);
            compare("valid", valid, want.valid, previous.valid, moves[5], 1'b0);
            previous = want;
            reset_moved = 1'b0;
            foreach (moves[i]) moves[i] = 0;
            #(HALF);
        end
    end

    // held output of each frame against the closed form, read in the next frame
    function automatic real held(input int code, input int field);
        return 100.0 * (1.0 + 0.005 * (code - 16)) * SENSITIVITY * BIAS * field;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    int fields [FRAMES] = '{-15, -7, 0, 10, -15, -7, 0, 10};
    int codes [FRAMES] = '{16, 16, 16, 16, 31, 31, 31, 31};

    task automatic run_frames(input bit reverse);
        int field, code, last_field, last_code;
        real want, seen;
        repeat (FIRST_RUNNING) @(posedge clk);
        for (int frame = 0; frame <= FRAMES; frame++) begin
            if (frame < FRAMES) begin
                field = fields[reverse ? FRAMES - 1 - frame : frame];
                code = codes[reverse ? FRAMES - 1 - frame : frame];
                field_mt = field;
                trim = code;
            end
            if (frame > 0) begin
                #(READ_IN_HOLD);
                want = held(last_code, last_field);
                seen = out - outref;
                if (magnitude(seen - want) > TOLERANCE * magnitude(want) + FLOOR)
                    fail($sformatf("frame at %0d mT, code %0d: OUT - OUTREF %.6f mV, expected %.6f mV",
                                   last_field, last_code, seen * 1e3, want * 1e3));
            end
            last_field = field;
            last_code = code;
            if (frame < FRAMES) repeat (frame > 0 ? 3 : 4) @(posedge clk);
        end
    endtask

    initial begin
        // reset pulses high for 1 ns first, so the flops see a falling edge.
        // the first release falls while clk is low
        #1 rst_n = 1'b0;
        #2999 rst_n = 1'b1;
        run_frames(1'b0);

        // second reset in the track half of phase 2, released while clk is high
        @(posedge clk);
        @(negedge clk);
        #1000 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #2000 rst_n = 1'b1;
        run_frames(1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
