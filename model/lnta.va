// LNTA with its input couplers, as a Norton source at the core outputs

`include "constants.vams"
`include "disciplines.vams"

module lnta(rf, out_p, out_n, seg_en_0, seg_en_1);
    inout rf, out_p, out_n;
    input seg_en_0, seg_en_1;
    electrical rf, out_p, out_n, seg_en_0, seg_en_1;
    electrical coupled, lag_p, lag_n;

    // input admittance at the pin
    parameter real rin = 50 from (0:inf);
    parameter real crf = 0 from [0:inf);

    // current delivered by each output per volt at the pin; gm_n < 0 for the inverting side
    parameter real gm_p = 0.05;
    parameter real gm_n = -0.05;

    // antenna coupler corner and the pole of each output, 0 for none
    parameter real f_in = 0 from [0:inf);
    parameter real f_p = 0 from [0:inf);
    parameter real f_n = 0 from [0:inf);

    // cubic of the pin voltage, 1/V^2
    parameter real c3 = 0;

    // output admittance of each side
    parameter real gout_p = 0 from [0:inf);
    parameter real cout_p = 0 from [0:inf);
    parameter real gout_n = 0 from [0:inf);
    parameter real cout_n = 0 from [0:inf);

    // segment enables, each switching 6 of the 24 gmn units and 1 of the 4 gmp units
    parameter real enable_threshold = 0.9;
    parameter real enable_width = 0.05 from (0:inf);

    real drive, units_on, share;

    analog begin
        I(rf) <+ V(rf)/rin + crf*ddt(V(rf));
        drive = V(rf) + c3*V(rf)*V(rf)*V(rf);

        // coupler high-pass
        if (f_in > 0)
            I(coupled) <+ `M_TWO_PI*f_in*V(coupled) + ddt(V(coupled)) - ddt(drive);
        else
            I(coupled) <+ V(coupled) - drive;

        // output poles
        if (f_p > 0)
            I(lag_p) <+ V(lag_p) - V(coupled) + ddt(V(lag_p))/(`M_TWO_PI*f_p);
        else
            I(lag_p) <+ V(lag_p) - V(coupled);
        if (f_n > 0)
            I(lag_n) <+ V(lag_n) - V(coupled) + ddt(V(lag_n))/(`M_TWO_PI*f_n);
        else
            I(lag_n) <+ V(lag_n) - V(coupled);

        // units on; a smooth step, because OpenVAF has no discrete events
        units_on = 12 + 3*(1 + tanh((V(seg_en_0) - enable_threshold)/enable_width))
                   + 3*(1 + tanh((V(seg_en_1) - enable_threshold)/enable_width));
        share = units_on/24;

        // a disabled unit still loads its output with its drain capacitance
        I(out_p) <+ share*(-gm_p*V(lag_p) + gout_p*V(out_p)) + cout_p*ddt(V(out_p));
        I(out_n) <+ share*(-gm_n*V(lag_n) + gout_n*V(out_n)) + cout_n*ddt(V(out_n));
    end
endmodule
