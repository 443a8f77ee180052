// Reset test of gain_control: no unknown enable once reset has been asserted

`timescale 1ns / 1ps

module gain_control_reset_tb;

    localparam real PERIOD = 38.46;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [1:0] gain_code = 2'bxx;
    logic       load = 1'bx;
    logic [1:0] seg_en;

    gain_control dut (.*);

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
        if ($isunknown(seg_en)) begin
            unknown_outputs++;
            $display("UNKNOWN %0t %s: seg_en = %b", $time, what, seg_en);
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
        repeat (3) @(posedge clk);

        // release between edges with no load and an unknown code
        @(negedge clk);
        load = 1'b0;
        gain_code = 2'bxx;
        #5 rst_n = 1'b1;
        #1 sample("released");
        repeat (6) @(posedge clk);

        // a floating code bus without load
        gain_code = 2'bzz;
        repeat (3) @(posedge clk);

        // a known load, then reset again between edges with unknown inputs
        @(negedge clk);
        gain_code = 2'd2;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        #3 begin
            gain_code = 2'bxx;
            load = 1'bx;
            rst_n = 1'b0;
        end
        #1 sample("reset asserted again, inputs unknown");
        repeat (4) @(posedge clk);

        // release again with a known idle strobe
        @(negedge clk);
        load = 1'b0;
        #5 rst_n = 1'b1;
        #1 sample("released again");
        repeat (6) @(posedge clk);

        watching = 1'b0;
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
