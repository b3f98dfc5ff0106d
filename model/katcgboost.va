`include "constants.vams"
`include "disciplines.vams"

module katcgboost_model(vdd, vss, inp, inn, outp, outn, vcm_ref, code4, code3, code2, code1, code0, \above );
    inout vdd, vss, inp, inn, outp, outn, vcm_ref, code4, code3, code2, code1, code0, \above ;
    electrical vdd, vss, inp, inn, outp, outn, vcm_ref, code4, code3, code2, code1, code0, \above ;
    electrical shaped, pole1, pole2, noise_node;

    // INPUT
    parameter real gin = 14.3m from (0:inf);        // differential input conductance, 70 ohm
    parameter real cin = 0.2p from [0:inf);         // differential input capacitance
    parameter real vin_cm = 0.28;                   // input node bias
    parameter real rin_cm = 100 from (0:inf);       // common-mode input resistance per pin

    // SIGNAL PATH
    parameter real gain = 6.8;                      // mid-band differential gain, V/V
    parameter real fp1 = 4G from (0:inf);
    parameter real fp2 = 12G from (0:inf);
    parameter real fz = 0 from (-inf:inf);          // 0 for no zero, negative for a right-half-plane zero
    parameter real a3 = -2.0;                       // cubic term of the input, 1/V^2
    parameter real vn_out = 7n from [0:inf);        // differential output noise, V/sqrt(Hz)
    parameter real rout = 10 from (0:inf);          // per output pin

    // COMMON MODE AND DAC
    parameter real cm_mid = 0.6;                    // output common mode at code 16
    parameter real cm_step = -8m;                   // per code
    parameter real cm_bend = 0;                     // per code squared
    parameter real code_soft = 20m from (0:inf);    // width of the code pin threshold
    parameter real idd = 1.6m from [0:inf);         // supply current

    // COMPARATOR
    parameter real cmp_offset = 0;
    parameter real v_soft = 1m from (0:inf);

    real supply, vid, vicm, code, vocm, vod, tau1, tau2, tauz;

    analog begin
        supply = V(vdd, vss);
        vid = V(inp, inn);
        vicm = (V(inp, vss) + V(inn, vss)) / 2;

        // INPUT
        I(inp, inn) <+ gin * vid + cin * ddt(vid);
        I(inp, vss) <+ (vicm - vin_cm) / rin_cm;
        I(inn, vss) <+ (vicm - vin_cm) / rin_cm;

        // CUBIC TERM, ZERO AND POLES
        // each internal node is a unit conductance with a capacitance of tau farads
        tau1 = 1 / (`M_TWO_PI * fp1);
        tau2 = 1 / (`M_TWO_PI * fp2);
        tauz = (fz == 0) ? 0 : 1 / (`M_TWO_PI * fz);
        I(shaped) <+ V(shaped) - (vid + a3 * vid * vid * vid);
        I(pole1) <+ V(pole1) - V(shaped) + tau1 * ddt(V(pole1));
        I(pole2) <+ V(pole2) - V(pole1) - tauz * ddt(V(pole1)) + tau2 * ddt(V(pole2));

        // OUTPUT NOISE
        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(vn_out * vn_out, "output");

        // OUTPUTS
        code = 16 * (1 + tanh((V(code4, vss) - supply / 2) / code_soft)) / 2
            + 8 * (1 + tanh((V(code3, vss) - supply / 2) / code_soft)) / 2
            + 4 * (1 + tanh((V(code2, vss) - supply / 2) / code_soft)) / 2
            + 2 * (1 + tanh((V(code1, vss) - supply / 2) / code_soft)) / 2
            + (1 + tanh((V(code0, vss) - supply / 2) / code_soft)) / 2;
        vocm = cm_mid + cm_step * (code - 16) + cm_bend * (code - 16) * (code - 16);
        vod = gain * V(pole2) + V(noise_node);
        I(outp, vss) <+ (V(outp, vss) - vocm - vod / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) - vocm + vod / 2) / rout;
        I(vdd, vss) <+ idd;

        // COMPARATOR
        V(\above , vss) <+ supply * (1 + tanh((vocm + cmp_offset - V(vcm_ref, vss)) / v_soft)) / 2;
    end
endmodule
