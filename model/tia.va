// baseband TIA: transimpedance with the C_F pole and a cubic of the output swing

`include "constants.vams"
`include "disciplines.vams"

module tia(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;
    electrical swing;

    // R_F and C_F of each side, v(outp) - v(outn) = 2 rf i at low frequency
    parameter real rf = 500 from (0:inf);
    parameter real cf = 0 from [0:inf);

    // virtual-ground resistance and shunt capacitance of each input
    parameter real rin = 1 from (0:inf);
    parameter real csh = 0 from [0:inf);

    // cubic of the differential output, 1/V^2, and a cubic in quadrature with
    // it, s/V^2, for distortion that grows with frequency
    parameter real c3 = 0;
    parameter real d3 = 0;

    real cube, out;

    analog begin
        I(inp) <+ V(inp)/rin + csh*ddt(V(inp));
        I(inn) <+ V(inn)/rin + csh*ddt(V(inn));

        // the current taken by the virtual grounds, through R_F and C_F
        I(swing) <+ V(swing) - rf*V(inp, inn)/rin + rf*cf*ddt(V(swing));

        cube = V(swing)*V(swing)*V(swing);
        out = V(swing) + c3*cube + d3*ddt(cube);
        V(outp) <+ out/2;
        V(outn) <+ -out/2;
    end
endmodule
