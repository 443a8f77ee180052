// Self-checking testbench of gain_control against the LNTA model's Gm table

`timescale 1ns / 1ps

module gain_control_tb;

    localparam real PERIOD = 38.46;
    localparam real TOLERANCE_DB = 0.1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] gain_code = 2'd0;
    logic       load = 1'b0;
    logic [1:0] seg_en;

    gain_control dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Gm of the model for each enable pattern, indexed by {seg_en_1, seg_en_0}
    real gm_ms [4];
    int  checks = 0;
    int  failures = 0;

    // step of each mode from full gain: 18 and 12 of the 24 units on
    function automatic real nominal_db(input int mode);
        case (mode)
            1:       return 20.0 * $log10(18.0 / 24.0);
            2:       return 20.0 * $log10(12.0 / 24.0);
            default: return 0.0;
        endcase
    endfunction

    function automatic logic [1:0] expected_enables(input logic [1:0] code);
        case (code)
            2'd1:    return 2'b01;
            2'd2:    return 2'b00;
            default: return 2'b11;
        endcase
    endfunction

    function automatic int mode_of(input logic [1:0] code);
        return (code == 2'd3) ? 0 : int'(code);
    endfunction

    task automatic read_table;
        string path;
        int    file, found, index, enable_1, enable_0;
        real   value;
        bit    seen [4];
        if (!$value$plusargs("gm_table=%s", path))
            $fatal(1, "no +gm_table= given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%d %d %f\n", enable_1, enable_0, value);
            if (found != 3)
                $fatal(1, "%s: a line is not 'seg_en_1 seg_en_0 gm_ms'", path);
            index = 2 * enable_1 + enable_0;
            if (enable_1 > 1 || enable_0 > 1 || enable_1 < 0 || enable_0 < 0 || !(value > 0.0))
                $fatal(1, "%s: bad entry %0d %0d %f", path, enable_1, enable_0, value);
            gm_ms[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);
        foreach (seen[pattern])
            if (!seen[pattern])
                $fatal(1, "%s has no Gm for enables %b", path, pattern[1:0]);
    endtask

    // one check: the registered enables and the model's Gm for them
    task automatic check(input int mode, input logic [1:0] expected, input string what);
        real step_db;
        checks++;
        if ($isunknown(seg_en)) begin
            failures++;
            $display("FAIL %0t %s: seg_en = %b", $time, what, seg_en);
            return;
        end
        if (seg_en !== expected) begin
            failures++;
            $display("FAIL %0t %s: seg_en = %b, expected %b", $time, what, seg_en, expected);
        end
        step_db = 20.0 * $log10(gm_ms[seg_en] / gm_ms[3]);
        if (step_db - nominal_db(mode) > TOLERANCE_DB || nominal_db(mode) - step_db > TOLERANCE_DB) begin
            failures++;
            $display("FAIL %0t %s: Gm step %.3f dB, nominal %.3f dB", $time, what, step_db, nominal_db(mode));
        end
    endtask

    // The enables may move only on a rising clock edge or at reset.
    realtime last_edge = -1.0;
    always @(posedge clk) last_edge = $realtime;
    always @(seg_en) begin
        if (rst_n === 1'b1 && $realtime != last_edge && $realtime > 0) begin
            failures++;
            $display("FAIL %0t: seg_en moved to %b between clock edges", $time, seg_en);
        end
    end

    // inputs change away from the rising edge, as from a register on the falling one
    task automatic at_falling_edge;
        @(negedge clk);
    endtask

    task automatic load_code(input logic [1:0] code);
        at_falling_edge();
        gain_code = code;
        load = 1'b1;
        at_falling_edge();
        load = 1'b0;
    endtask

    task automatic reset_pulse;
        #3 rst_n = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
        // two edges for the synchroniser
        repeat (2) @(posedge clk);
        at_falling_edge();
    endtask

    int mode;

    initial begin
        $timeformat(-9, 2, " ns", 0);
        read_table();

        // reset selects full gain
        reset_pulse();
        check(0, 2'b11, "after reset");

        // each code in turn, from every other code
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                load_code(from[1:0]);
                check(mode_of(from[1:0]), expected_enables(from[1:0]), $sformatf("code %0d", from));
                load_code(to[1:0]);
                check(mode_of(to[1:0]), expected_enables(to[1:0]), $sformatf("code %0d after %0d", to, from));
            end
        end

        // the code alone, with no load, changes nothing
        load_code(2'd2);
        for (int code = 0; code < 4; code++) begin
            at_falling_edge();
            gain_code = code[1:0];
            repeat (2) @(posedge clk);
            #1 check(2, 2'b00, $sformatf("code %0d without load", code));
        end

        // before its edge the load has not acted, after it the enables have moved
        at_falling_edge();
        gain_code = 2'd0;
        load = 1'b1;
        @(posedge clk);
        check(2, 2'b00, "just before the loading edge");
        #1 check(0, 2'b11, "just after the loading edge");
        at_falling_edge();
        load = 1'b0;

        // back-to-back loads, a new code at every edge
        at_falling_edge();
        load = 1'b1;
        for (int step = 0; step < 12; step++) begin
            gain_code = 2'((step * 3 + 1) % 4);
            mode = mode_of(gain_code);
            @(posedge clk);
            #1 check(mode, expected_enables(gain_code), $sformatf("back-to-back load %0d", step));
            at_falling_edge();
        end
        load = 1'b0;

        // reset asserts at once, between edges, and overrides a pending load
        load_code(2'd2);
        at_falling_edge();
        gain_code = 2'd1;
        load = 1'b1;
        #3 rst_n = 1'b0;
        #1 check(0, 2'b11, "reset asserted between edges");
        @(posedge clk);
        #1 check(0, 2'b11, "reset held through an edge with load");

        // release: the synchroniser holds full gain for two edges, then load acts
        #3 rst_n = 1'b1;
        @(posedge clk);
        #1 check(0, 2'b11, "first edge after release");
        @(posedge clk);
        #1 check(0, 2'b11, "second edge after release");
        @(posedge clk);
        #1 check(1, 2'b01, "third edge after release");
        at_falling_edge();
        load = 1'b0;

        // the reserved code is full gain
        load_code(2'd2);
        load_code(2'd3);
        check(0, 2'b11, "reserved code");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
