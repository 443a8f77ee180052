// gain_control for ngspice's d_cosim, with one input and one output vector

module gain_control_cosim (
    input  logic [4:0] in,
    output logic [1:0] out
);

    // in = {gain_code, load, rst_n, clk}
    gain_control control (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .load      (in[2]),
        .gain_code (in[4:3]),
        .seg_en    (out)
    );

endmodule
