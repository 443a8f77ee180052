// harmonic recombiner: I and Q as weighted sums of the four path outputs

`include "constants.vams"
`include "disciplines.vams"

module hr_comb(v0_p, v0_n, v45_p, v45_n, v90_p, v90_n, v135_p, v135_n, bb_ip, bb_in, bb_qp, bb_qn);
    input v0_p, v0_n, v45_p, v45_n, v90_p, v90_n, v135_p, v135_n;
    inout bb_ip, bb_in, bb_qp, bb_qn;
    electrical v0_p, v0_n, v45_p, v45_n, v90_p, v90_n, v135_p, v135_n, bb_ip, bb_in, bb_qp, bb_qn;

    // differential output of each channel per volt of a unit-weight path, 1/(2 + sqrt2) for ideal units
    parameter real gain_i = 0.2929 from (0:inf);
    parameter real gain_q = 0.2929 from (0:inf);

    // resistance of each output node
    parameter real rout = 250 from (0:inf);

    real in_phase, quadrature;

    analog begin
        in_phase = `M_SQRT2*V(v0_p, v0_n) + V(v45_p, v45_n) - V(v135_p, v135_n);
        quadrature = `M_SQRT2*V(v90_p, v90_n) + V(v45_p, v45_n) + V(v135_p, v135_n);

        // each output node is half the sum behind rout, common mode at 0 V
        I(bb_ip) <+ (V(bb_ip) - gain_i*in_phase/2)/rout;
        I(bb_in) <+ (V(bb_in) + gain_i*in_phase/2)/rout;
        I(bb_qp) <+ (V(bb_qp) - gain_q*quadrature/2)/rout;
        I(bb_qn) <+ (V(bb_qn) + gain_q*quadrature/2)/rout;
    end
endmodule
