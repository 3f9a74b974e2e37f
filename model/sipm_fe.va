// Dual-gain SiPM channel model

`include "disciplines.vams"

module sipm_fe(VDD, VSS, IN, VREF, IBIAS, OUT_HG, OUT_LG);
    inout VDD, VSS, IN, VREF, IBIAS, OUT_HG, OUT_LG;
    electrical VDD, VSS, IN, VREF, IBIAS, OUT_HG, OUT_LG;
    electrical vr, p1_hg, p2_hg, p1_lg, p2_lg;
    branch (vr, IN) series;

    parameter real r_in = 8 from [0:inf);
    parameter real l_in = 30e-9 from [0:inf);
    parameter real k_lg = 0.0909 from [0:1];
    parameter real i_on = 1.2e-3 from (0:inf);
    parameter real n_clamp = 4 from (0:inf);
    parameter real r_hg = 1600 from [0:inf);
    parameter real r_lg = 1600 from [0:inf);
    parameter real tau1_hg = 0.8e-9 from [0:inf);
    parameter real tau2_hg = 0.3e-9 from [0:inf);
    parameter real tau1_lg = 6e-9 from [0:inf);
    parameter real tau2_lg = 1e-9 from [0:inf);
    parameter real v0_hg = 2.2;
    parameter real v0_lg = 2.2;
    parameter real vsw_hg = 1.6 from (0:inf);
    parameter real vsw_lg = 1.6 from (0:inf);
    parameter real m_hg = 8 from (0:inf);
    parameter real m_lg = 8 from (0:inf);
    parameter real a_lg = 0;
    parameter real b_lg = 0;
    parameter real r_out = 20 from [0:inf);
    parameter real i_q = 2.9e-3;
    parameter real r_bias = 50e3 from (0:inf);

    // Return x unchanged below a ratio of 1e-6, because the derivative of pow is
    // undefined at zero and the operating point sits there.
    analog function real soft_limit;
        input x, limit, sharpness;
        real x, limit, sharpness;
        real ratio;
        begin
            ratio = abs(x) / limit;
            if (ratio > 1e-6)
                soft_limit = x / pow(1 + pow(ratio, sharpness), 1 / sharpness);
            else
                soft_limit = x;
        end
    endfunction

    real i_sig, i_hg, i_lg, i_hgm, x_hg, x_lg, y_hg, y_lg;

    analog begin
        // hold the input at VREF
        V(vr, VSS) <+ V(VREF, VSS);
        V(series) <+ r_in * I(series) + l_in * ddt(I(series));
        i_sig = I(series);

        // split the signal current
        i_lg = k_lg * i_sig;
        i_hg = (1 - k_lg) * i_sig;

        // clamp the HG mirror softly
        i_hgm = soft_limit(i_hg, i_on, n_clamp);

        // form the transimpedance drives
        x_hg = r_hg * i_hgm;
        x_lg = r_lg * i_lg * (1 + a_lg * i_lg + b_lg * i_lg * i_lg);

        // filter the HG drive
        I(p1_hg) <+ V(p1_hg) - x_hg + tau1_hg * ddt(V(p1_hg));
        I(p2_hg) <+ V(p2_hg) - V(p1_hg) + tau2_hg * ddt(V(p2_hg));

        // filter the LG drive
        I(p1_lg) <+ V(p1_lg) - x_lg + tau1_lg * ddt(V(p1_lg));
        I(p2_lg) <+ V(p2_lg) - V(p1_lg) + tau2_lg * ddt(V(p2_lg));

        // limit the swings
        y_hg = soft_limit(V(p2_hg), vsw_hg, m_hg);
        y_lg = soft_limit(V(p2_lg), vsw_lg, m_lg);

        // drive the outputs
        V(OUT_HG, VSS) <+ v0_hg - y_hg + r_out * I(OUT_HG, VSS);
        V(OUT_LG, VSS) <+ v0_lg - y_lg + r_out * I(OUT_LG, VSS);

        // load the supply and bias pins
        I(VDD, VSS) <+ i_q;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_bias;
    end
endmodule
