// Gain-step control of the LNTA bank segments.
//
// A gain code is taken when load is high at a rising edge of the 26 MHz
// control clock, decoded into one enable a switchable segment and held in
// registers, so that both enables change together on that edge. rst_n clears
// a two-stage synchroniser at once and is released on a clock edge, and reset
// and the reserved code both select full gain.

`timescale 1ns / 1ps

module gain_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain_code,
    input  logic       load,
    output logic [1:0] seg_en
);

    localparam logic [1:0] FULL_GAIN = 2'b11;

    logic [1:0] reset_sync;
    logic       reset_done;
    logic [1:0] decoded;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_done = reset_sync[1];

    // code to segment enables
    always_comb begin
        case (gain_code)
            2'd1:    decoded = 2'b01;
            2'd2:    decoded = 2'b00;
            default: decoded = FULL_GAIN;
        endcase
    end

    // enable register
    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done)
            seg_en <= FULL_GAIN;
        else if (load)
            seg_en <= decoded;
    end

endmodule
