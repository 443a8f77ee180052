// Reset test of gain_control: no unknown output once reset has been asserted

`timescale 1ns / 1ps

module gain_control_reset_tb;

    localparam real PERIOD = 38.46;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [1:0] gain_code = 2'bxx;
    logic       load = 1'bx;
    logic       retrim = 1'bx;
    logic       sensor_weak = 1'bx;
    logic [1:0] seg_en;
    logic       sense_en;
    logic       trim;

    gain_control dut (
        .clk, .rst_n, .gain_code, .load, .retrim, .\weak (sensor_weak),
        .seg_en, .sense_en, .trim
    );

    int  samples = 0;
    int  unknown_outputs = 0;
    bit  clock_running = 1'b0;

    always begin
        wait (clock_running);
        clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2);
    end

    task automatic sample(input string what);
        samples++;
        if ((^{seg_en, sense_en, trim}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0t %s: seg_en %b sense_en %b trim %b",
                     $time, what, seg_en, sense_en, trim);
        end
    endtask

    // sample just after both clock edges
    bit watching = 1'b0;
    always @(clk) if (watching) #1 sample(rst_n === 1'b0 ? "reset held" : "released");

    initial begin
        $timeformat(-9, 2, " ns", 0);
        // power-up: reset asserted before the clock runs, every input unknown
        #5 rst_n = 1'b0;
        #1 sample("reset asserted, clock and inputs unknown");
        watching = 1'b1;

        // clock starts while reset is held, inputs unknown, then floating
        #20 clock_running = 1'b1;
        repeat (3) @(posedge clk);
        gain_code = 2'bzz;
        load = 1'bz;
        retrim = 1'bz;
        sensor_weak = 1'bz;
        repeat (3) @(posedge clk);

        // Release between edges with no load and an unknown code. weak comes
        // from the sensor, which holds it at a logic level once powered, so it
        // is known from here on, as is the idle retrim strobe.
        @(negedge clk);
        load = 1'b0;
        retrim = 1'b0;
        sensor_weak = 1'b0;
        gain_code = 2'bxx;
        #5 rst_n = 1'b1;
        #1 sample("released");
        repeat (6) @(posedge clk);

        // a floating code bus without load
        gain_code = 2'bzz;
        repeat (3) @(posedge clk);

        // a window that trims, then a retrim that clears the trim
        @(negedge clk);
        sensor_weak = 1'b1;
        retrim = 1'b1;
        @(negedge clk);
        retrim = 1'b0;
        repeat (16) @(posedge clk);
        @(negedge clk);
        sensor_weak = 1'b0;
        retrim = 1'b1;
        @(negedge clk);
        retrim = 1'b0;
        repeat (16) @(posedge clk);

        // a known load, then reset again between edges with unknown inputs
        @(negedge clk);
        gain_code = 2'd2;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        #3 begin
            gain_code = 2'bxx;
            load = 1'bx;
            retrim = 1'bx;
            sensor_weak = 1'bx;
            rst_n = 1'b0;
        end
        #1 sample("reset asserted again, inputs unknown");
        repeat (4) @(posedge clk);

        // release again with known idle strobes
        @(negedge clk);
        load = 1'b0;
        retrim = 1'b0;
        sensor_weak = 1'b1;
        #5 rst_n = 1'b1;
        #1 sample("released again");
        repeat (20) @(posedge clk);

        watching = 1'b0;
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
