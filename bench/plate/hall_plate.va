// four-contact hall plate, bench model
`include "constants.vams"
`include "disciplines.vams"

module hall_plate(c1, c2, c3, c4, b);
    inout c1, c2, c3, c4;
    input b;
    electrical c1, c2, c3, c4, b;

    parameter real r_arm = 4e3 from (0:inf);
    parameter real sens = 40.8e-6 from (0:inf);
    parameter real plate_gain = 1.0 from (0:inf);
    parameter real imbalance = 0.01 from (-0.5:0.5);
    parameter real nd = 5e16 from (0:inf);
    parameter integer tc_hall = 0 from [0:1];
    parameter integer tc_res = 1 from [0:1];
    parameter integer noise = 1 from [0:1];

    real mu_ratio, r, g, g_off, a;

    // arora electron mobility, cm2/Vs
    analog function real arora;
        input kelvin, doping;
        real kelvin, doping, tn;
        begin
            tn = kelvin / 300.0;
            arora = 88.0 * pow(tn, -0.57)
                + 7.4e8 * pow(kelvin, -2.33)
                / (1.0 + pow(doping / (1.26e17 * pow(tn, 2.4)), 0.88 * pow(tn, -0.146)));
        end
    endfunction

    analog begin
        mu_ratio = arora($temperature, nd) / arora(298.15, nd);

        // arms
        r = tc_res ? r_arm / mu_ratio : r_arm;
        g = 1.0 / r;
        g_off = 1.0 / (r * (1.0 + imbalance));
        I(c1, c2) <+ g_off * V(c1, c2);
        I(c2, c3) <+ g * V(c2, c3);
        I(c3, c4) <+ g * V(c3, c4);
        I(c4, c1) <+ g * V(c4, c1);

        // hall term
        // antisymmetric transconductance with 90 degree symmetry: a current
        // a (v1 - v3) enters c2 and leaves c4, and the same rotated, so that
        // the open sense pair sees a r (v1 - v3) = sens b vbias in every phase
        a = sens * V(b) * plate_gain * (tc_hall ? mu_ratio : 1.0) / r;
        I(c1) <+ a * (V(c2) - V(c4));
        I(c2) <+ -a * (V(c1) - V(c3));
        I(c3) <+ -a * (V(c2) - V(c4));
        I(c4) <+ a * (V(c1) - V(c3));

        // arm noise
        I(c1, c2) <+ white_noise(noise * 4.0 * `P_K * $temperature * g_off, "arm12");
        I(c2, c3) <+ white_noise(noise * 4.0 * `P_K * $temperature * g, "arm23");
        I(c3, c4) <+ white_noise(noise * 4.0 * `P_K * $temperature * g, "arm34");
        I(c4, c1) <+ white_noise(noise * 4.0 * `P_K * $temperature * g, "arm41");
    end
endmodule
