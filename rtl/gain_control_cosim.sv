// gain_control for ngspice's d_cosim, with one input and one output vector

// ivlng steps the Verilog time in its units, so it needs a timescale finer than the clock
`timescale 1ns / 1ps

module gain_control_cosim (
    input  logic [4:0] in,
    output logic [1:0] out
);

    // in = {gain_code, load, rst_n, clk}
    // d_cosim maps its node lists most significant bit first, so the
    // instance line reads [gain_code_1 gain_code_0 load rst_n clk] [seg_en_1 seg_en_0].
    gain_control control (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .load      (in[2]),
        .gain_code (in[4:3]),
        .seg_en    (out)
    );

endmodule
