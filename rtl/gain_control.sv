// Gain-step and trim control of the LNTA bank segments.
//
// A gain code is taken when load is high at a rising edge of the 26 MHz
// control clock and decoded into one enable a switchable segment. At reset
// release and at each retrim strobe we open the gm/T sensor with sense_en for
// SENSE_CYCLES cycles, and the window's last edge takes weak, through two
// synchroniser flops, into the trim register. trim bypasses the core's feed
// resistor, so it raises every bank unit alike. Segment enables and trim are one
// register, so a gain load or a trim decision moves them on one edge, and a load
// never touches trim.

`timescale 1ns / 1ps

module gain_control #(
    parameter int SENSE_CYCLES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] gain_code,
    input  logic       load,
    input  logic       retrim,
    input  logic       \weak ,
    output logic [1:0] seg_en,
    output logic       sense_en,
    output logic       trim
);

    localparam logic [1:0] FULL_GAIN = 2'b11;
    localparam int COUNT_BITS = $clog2(SENSE_CYCLES + 1);

    logic [1:0] reset_sync;
    logic       reset_done;
    logic [1:0] decoded;
    logic [1:0] weak_sync;
    logic       sense_pending;
    logic [COUNT_BITS-1:0] remaining;
    logic       decide;
    logic [1:0] next_seg_en;
    logic       next_trim;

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

    // weak synchroniser
    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done)
            weak_sync <= 2'b00;
        else
            weak_sync <= {weak_sync[0], \weak };
    end

    // Sense window. A window opens on the first edge after reset release and
    // on the edge after a retrim strobe; a strobe inside a window starts it
    // again, so the decision always follows a whole window.
    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            sense_pending <= 1'b1;
            sense_en <= 1'b0;
            remaining <= '0;
        end else if (sense_pending || retrim) begin
            sense_pending <= 1'b0;
            sense_en <= 1'b1;
            remaining <= COUNT_BITS'(SENSE_CYCLES - 1);
        end else if (sense_en) begin
            if (remaining == '0)
                sense_en <= 1'b0;
            else
                remaining <= remaining - 1'b1;
        end
    end

    assign decide = sense_en && remaining == '0 && !retrim;

    // enable register
    assign next_seg_en = load ? decoded : seg_en;
    assign next_trim = decide ? weak_sync[1] : trim;

    always_ff @(posedge clk or negedge reset_done) begin
        if (!reset_done) begin
            seg_en <= FULL_GAIN;
            trim <= 1'b0;
        end else if (load || decide) begin
            seg_en <= next_seg_en;
            trim <= next_trim;
        end
    end

endmodule
