// gain_control for ngspice's d_cosim, with one input and one output vector

// ivlng steps the Verilog time in its units, so it needs a timescale finer than the clock
`timescale 1ns / 1ps

module gain_control_cosim (
    input  logic [6:0] in,
    output logic [3:0] out
);

    // in = {weak, retrim, gain_code, load, rst_n, clk}
    // out = {trim, sense_en, seg_en}
    // d_cosim maps its node lists most significant bit first, so the instance
    // line reads [weak retrim gain_code_1 gain_code_0 load rst_n clk]
    // [trim sense_en seg_en_1 seg_en_0].
    gain_control control (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .load      (in[2]),
        .gain_code (in[4:3]),
        .retrim    (in[5]),
        .\weak     (in[6]),
        .seg_en    (out[1:0]),
        .sense_en  (out[2]),
        .trim      (out[3])
    );

endmodule
