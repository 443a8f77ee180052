// passive mixer with its switches held on, one path a side

`include "disciplines.vams"

module mixer(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;
    electrical pass_p, pass_n;
    branch (pass_p) through_p;
    branch (pass_n) through_n;

    // on-resistance and input shunt of each side
    parameter real ron = 20 from (0:inf);
    parameter real cin = 0 from [0:inf);

    // share of the input current that reaches the output: 1 held on,
    // 0.45 for one channel of a 25% mixer
    parameter real share = 1 from (0:1];

    // cubic of the input current, 1/A^2: what the switches and the LNTA's
    // own output swing add once the LNTA drives the mixer instead of a short
    parameter real c3 = 0;

    analog begin
        I(in_p) <+ cin*ddt(V(in_p));
        I(in_n) <+ cin*ddt(V(in_n));
        I(in_p, pass_p) <+ V(in_p, pass_p)/ron;
        I(in_n, pass_n) <+ V(in_n, pass_n)/ron;

        // ideal current transformer of ratio share
        V(through_p) <+ share*V(out_p);
        V(through_n) <+ share*V(out_n);
        I(out_p) <+ -share*(I(through_p) + c3*I(through_p)*I(through_p)*I(through_p));
        I(out_n) <+ -share*(I(through_n) + c3*I(through_n)*I(through_n)*I(through_n));
    end
endmodule
