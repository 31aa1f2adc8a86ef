`timescale 1ns / 1ps

// real-number model of the front end from the plate contacts to OUT, driven by the
// sequencer's outputs. its parameters come from block runs at one corner, in a file
// named by +model_params=PATH
module hall_model #(
    parameter real SENSITIVITY = 40.8e-6,   // V per mT and per volt of bias
    parameter real IMBALANCE   = 0.01       // arm 1-2 of the plate
) (
    input  real        field_mt,
    input  logic [4:0] trim,
    input  logic [3:0] ph,
    input  logic       trk,
    input  logic       xfer,
    input  logic       rint,
    input  logic       sh,
    output real        va,
    output real        out,
    output real        outref
);

    localparam int CURVE_MAX = 256;

    // parameters of the corner
    real temp_c;
    real plate_gain;
    real tc_hall;
    real magnet_ppm;
    int  imode;
    real bias [4];
    real hall_factor [4];
    real vset;
    real rs;
    real a0_loop;
    real plate_r [4];
    real ref_v;
    real gain [32];
    real curve_in [CURVE_MAX];
    real curve_out [CURVE_MAX];
    int  curve_points;
    real tau_va;
    real avg_gain;
    real avg_offset;

    // state
    real va_start, va_target, t_edge;
    real snap_start, snap_target, snap_edge;
    int  tracked;
    real sample [4];
    real a4;
    int  loaded;

    // plate

    function automatic real arora(input real kelvin);
        real tn;
        tn = kelvin / 300.0;
        return 88.0 * $pow(tn, -0.57)
            + 7.4e8 * $pow(kelvin, -2.33)
            / (1.0 + $pow(5e16 / (1.26e17 * $pow(tn, 2.4)), 0.88 * $pow(tn, -0.146)));
    endfunction

    function automatic real mobility();
        return tc_hall != 0.0 ? arora(temp_c + 273.15) / arora(298.15) : 1.0;
    endfunction

    // sign of the hall voltage and of the plate offset at the sense pair, phases 0 to 3
    function automatic real hall_sign(input int phase);
        return phase < 2 ? 1.0 : -1.0;
    endfunction

    function automatic real offset_sign(input int phase);
        return (phase == 0 || phase == 3) ? -1.0 : 1.0;
    endfunction

    // the magnet's remanence falls with temperature, so the field at the plate does too
    function automatic real field_at_plate(input real field);
        return field * (1.0 + magnet_ppm * 1e-6 * (temp_c - 25.0));
    endfunction

    // voltage mode holds the driven contacts at the bias of the block run. current mode
    // forces v_set over r_s through the plate, less a0's loop error, so the bias is that
    // current times the plate's own resistance, which follows 1/mu
    function automatic real plate_bias(input int phase);
        real current;
        if (!imode) return bias[phase];
        current = vset * a0_loop / rs;
        return current * plate_r[phase];
    endfunction

    // hall_factor is the open sense pair's hall voltage against the nominal one for the
    // same bias, as the block run measured it with the matrix in place
    function automatic real sense(input int phase, input real field);
        real hall, offset, drive;
        drive = plate_bias(phase);
        hall = SENSITIVITY * hall_factor[phase] * field_at_plate(field) * drive * plate_gain * mobility();
        offset = drive * IMBALANCE / (2.0 * (2.0 + IMBALANCE));
        return hall_sign(phase) * hall + offset_sign(phase) * offset;
    endfunction

    // in-amp

    // va - ref of the code-16 transfer curve, held at its ends beyond the range
    function automatic real curve(input real vin);
        int i;
        if (vin <= curve_in[0]) return curve_out[0];
        if (vin >= curve_in[curve_points - 1]) return curve_out[curve_points - 1];
        for (i = 1; curve_in[i] < vin; i++) ;
        return curve_out[i - 1] + (curve_out[i] - curve_out[i - 1])
            * (vin - curve_in[i - 1]) / (curve_in[i] - curve_in[i - 1]);
    endfunction

    // another code scales the input that reaches the output stage, so the output
    // limits stay where the curve has them
    function automatic real amplify(input real vin);
        return ref_v + curve(vin * gain[trim] / gain[16]);
    endfunction

    function automatic int phase_of(input logic [3:0] onehot);
        case (onehot)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            4'b1000: return 3;
            default: return -1;
        endcase
    endfunction

    function automatic real va_now();
        return va_target + (va_start - va_target) * $exp(-($realtime - t_edge) * 1e-9 / tau_va);
    endfunction

    // parameter file
    initial begin
        string path, name;
        int fd, code, found;
        real value;

        loaded = 0;
        curve_points = 0;
        imode = -1;
        magnet_ppm = 0.0;
        vset = 0.0;
        rs = 0.0;
        a0_loop = 0.0;
        for (int p = 0; p < 4; p++) begin
            bias[p] = 0.0;
            hall_factor[p] = 0.0;
            plate_r[p] = 0.0;
        end
        foreach (gain[code]) gain[code] = 0.0;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        found = 0;
        while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
            found++;
            if (name == "temp_c") temp_c = value;
            else if (name == "plate_gain") plate_gain = value;
            else if (name == "tc_hall") tc_hall = value;
            else if (name == "magnet_ppm") magnet_ppm = value;
            else if (name == "imode") imode = int'(value);
            else if (name == "vset") vset = value;
            else if (name == "rs") rs = value;
            else if (name == "a0_loop") a0_loop = value;
            else if ($sscanf(name, "bias%d", code) == 1 && code >= 0 && code < 4) bias[code] = value;
            else if ($sscanf(name, "hall_factor%d", code) == 1 && code >= 0 && code < 4) hall_factor[code] = value;
            else if ($sscanf(name, "plate_r%d", code) == 1 && code >= 0 && code < 4) plate_r[code] = value;
            else if (name == "ref") ref_v = value;
            else if (name == "tau_va") tau_va = value;
            else if (name == "avg_gain") avg_gain = value;
            else if (name == "avg_offset") avg_offset = value;
            else if ($sscanf(name, "gain%d", code) == 1 && code >= 0 && code < 32) gain[code] = value;
            else if (name == "curve_in") begin
                if (curve_points == CURVE_MAX) $fatal(1, "more than %0d curve points", CURVE_MAX);
                curve_in[curve_points] = value;
            end else if (name == "curve_out") begin
                curve_out[curve_points] = value;
                curve_points++;
            end else $fatal(1, "%s: unknown parameter %s", path, name);
        end
        if (!$feof(fd)) $fatal(1, "%s: unreadable line after %0d values", path, found);
        $fclose(fd);

        foreach (gain[code]) if (!(gain[code] > 0.0)) $fatal(1, "%s: gain%0d missing", path, code);
        if (curve_points < 2) $fatal(1, "%s: fewer than two curve points", path);
        for (int i = 1; i < curve_points; i++)
            if (!(curve_in[i] > curve_in[i - 1])) $fatal(1, "%s: curve_in not rising at point %0d", path, i);
        if (!(tau_va > 0.0) || !(avg_gain > 0.0) || !(ref_v > 0.0) || !(plate_gain > 0.0))
            $fatal(1, "%s: tau_va, avg_gain, ref or plate_gain missing", path);
        if (imode != 0 && imode != 1) $fatal(1, "%s: imode must be 0 or 1", path);
        for (int p = 0; p < 4; p++) begin
            if (!(hall_factor[p] > 0.0)) $fatal(1, "%s: hall_factor%0d missing", path, p);
            if (imode == 0 && !(bias[p] > 0.0)) $fatal(1, "%s: bias%0d missing", path, p);
            if (imode == 1 && !(plate_r[p] > 0.0)) $fatal(1, "%s: plate_r%0d missing", path, p);
        end
        if (imode == 1 && !(vset > 0.0 && rs > 0.0 && a0_loop > 0.0))
            $fatal(1, "%s: vset, rs or a0_loop missing in current mode", path);

        va_start = ref_v;
        va_target = ref_v;
        t_edge = 0.0;
        a4 = 0.0;
        outref = ref_v;
        out = ref_v + avg_offset;
        va = ref_v;
        loaded = 1;
    end

    // matrix and in-amp: va heads for its new value at every phase edge or field step
    always @(ph or field_mt or trim) begin
        int phase;
        wait (loaded);
        phase = phase_of(ph);
        va_start = va_now();
        t_edge = $realtime;
        va_target = phase < 0 ? ref_v : amplify(sense(phase, field_mt));
        va = va_start;
    end

    // averager: each phase is sampled at the end of its track window
    always @(posedge trk) begin
        tracked = phase_of(ph);
        snap_start = va_start;
        snap_target = va_target;
        snap_edge = t_edge;
    end

    always @(negedge trk) begin
        real value;
        value = snap_target + (snap_start - snap_target) * $exp(-($realtime - snap_edge) * 1e-9 / tau_va);
        va = value;
        if (tracked >= 0) begin
            sample[tracked] = value - ref_v;
            // phases 2 and 3 reach the integrator as they are taken, inverted
            if (tracked >= 2 && !rint) begin
                a4 = a4 - avg_gain * sample[tracked] / 4.0;
                follow();
            end
        end
    end

    // integrator reset, then phases 0 and 1 transferred together. xfer rises on the
    // edge that ends phase 1's track window, and closes 20 ns after that sample is taken
    always @(posedge rint) a4 = 0.0;

    always @(posedge xfer) begin
        #20;
        if (xfer && !rint) begin
            a4 = a4 + avg_gain * (sample[0] + sample[1]) / 4.0;
            follow();
        end
    end

    // a5 tracks a4 while sh is high and holds otherwise. a reset of a4 is not
    // followed, since a5 holds before a4 resets
    task automatic follow();
        if (sh && loaded) out = ref_v + a4 + avg_offset;
    endtask

    always @(posedge sh) follow();

endmodule
