`include "constants.vams"
`include "disciplines.vams"

module katcgboost_model(vdd, vss, inp, inn, outp, outn, vcm_ref, code4, code3, code2, code1, code0, \above );
    inout vdd, vss, inp, inn, outp, outn, vcm_ref, code4, code3, code2, code1, code0, \above ;
    electrical vdd, vss, inp, inn, outp, outn, vcm_ref, code4, code3, code2, code1, code0, \above ;
    electrical lagged, shaped, pair, rate, noise_node;

    // INPUT
    (* type="instance" *) parameter real gin = 12.8m from (0:inf);        // differential input conductance, 78 ohm
    (* type="instance" *) parameter real fin = 158G from [0:inf);         // roll-off of gin, 0 for none
    (* type="instance" *) parameter real cin = 0 from [0:inf);            // differential input capacitance
    (* type="instance" *) parameter real vin_cm = 0.248;                  // input node bias
    (* type="instance" *) parameter real rin_cm = 128 from (0:inf);       // common-mode input resistance per pin

    // SIGNAL PATH
    (* type="instance" *) parameter real gain = 31.8;                     // differential gain below the poles, V/V
    (* type="instance" *) parameter real f0 = 1.34G from (0:inf);       // natural frequency of the pole pair
    (* type="instance" *) parameter real q = 0.446 from (0:inf);          // 0.5 or less for two real poles
    (* type="instance" *) parameter real fz = 18.7G from (-inf:inf);      // 0 for no zero, negative for a right-half-plane zero
    (* type="instance" *) parameter real a3 = -236;                       // cubic term of the input, 1/V^2
    (* type="instance" *) parameter real vn_out = 6.4n from [0:inf);      // differential output noise, V/sqrt(Hz)
    (* type="instance" *) parameter real rout = 10 from (0:inf);          // per output pin

    // COMMON MODE AND DAC
    (* type="instance" *) parameter real cm_mid = 0.589;                  // output common mode at code 16
    (* type="instance" *) parameter real cm_step = -7.63m;                // per code
    (* type="instance" *) parameter real code_soft = 20m from (0:inf);    // width of the code pin threshold
    (* type="instance" *) parameter real idd = 1.60m from [0:inf);        // supply current

    // COMPARATOR
    (* type="instance" *) parameter real cmp_offset = 0;
    (* type="instance" *) parameter real v_soft = 1m from (0:inf);

    real supply, vid, vicm, code, vocm, vod, tauin, tau0, tauz;

    analog begin
        supply = V(vdd, vss);
        vid = V(inp, inn);
        vicm = (V(inp, vss) + V(inn, vss)) / 2;

        // INPUT
        // gin lags the input voltage above fin, which is the slightly inductive input of the boosted stage
        tauin = (fin == 0) ? 0 : 1 / (`M_TWO_PI * fin);
        I(lagged) <+ V(lagged) - vid + tauin * ddt(V(lagged));
        I(inp, inn) <+ gin * V(lagged) + cin * ddt(vid);
        I(inp, vss) <+ (vicm - vin_cm) / rin_cm;
        I(inn, vss) <+ (vicm - vin_cm) / rin_cm;

        // CUBIC TERM, POLE PAIR AND ZERO
        // pair = shaped / (1 + s tau0 / q + (s tau0)^2) and rate = s tau0 pair, so the pair may be
        // real or complex; the output adds s tauz pair for the zero
        tau0 = 1 / (`M_TWO_PI * f0);
        tauz = (fz == 0) ? 0 : 1 / (`M_TWO_PI * fz);
        I(shaped) <+ V(shaped) - (vid + a3 * vid * vid * vid);
        I(pair) <+ V(pair) + V(rate) / q + tau0 * ddt(V(rate)) - V(shaped);
        I(rate) <+ V(rate) - tau0 * ddt(V(pair));

        // OUTPUT NOISE
        I(noise_node) <+ V(noise_node);
        I(noise_node) <+ white_noise(vn_out * vn_out, "output");

        // OUTPUTS
        code = 16 * (1 + tanh((V(code4, vss) - supply / 2) / code_soft)) / 2
            + 8 * (1 + tanh((V(code3, vss) - supply / 2) / code_soft)) / 2
            + 4 * (1 + tanh((V(code2, vss) - supply / 2) / code_soft)) / 2
            + 2 * (1 + tanh((V(code1, vss) - supply / 2) / code_soft)) / 2
            + (1 + tanh((V(code0, vss) - supply / 2) / code_soft)) / 2;
        vocm = cm_mid + cm_step * (code - 16);
        vod = gain * (V(pair) + tauz / tau0 * V(rate)) + V(noise_node);
        I(outp, vss) <+ (V(outp, vss) - vocm - vod / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) - vocm + vod / 2) / rout;
        I(vdd, vss) <+ idd;

        // COMPARATOR
        V(\above , vss) <+ supply * (1 + tanh((vocm + cmp_offset - V(vcm_ref, vss)) / v_soft)) / 2;
    end
endmodule
