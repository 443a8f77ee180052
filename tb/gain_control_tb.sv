// Self-checking testbench of gain_control against the LNTA model's Gm table

`timescale 1ns / 1ps

module gain_control_tb;

    localparam real PERIOD = 38.46;
    localparam real TOLERANCE_DB = 0.1;
    localparam int WINDOW = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] gain_code = 2'd0;
    logic       load = 1'b0;
    logic       retrim = 1'b0;
    logic       sensor_weak = 1'b0;
    logic [1:0] seg_en;
    logic       sense_en;
    logic       trim;

    gain_control #(.SENSE_CYCLES(WINDOW)) dut (
        .clk, .rst_n, .gain_code, .load, .retrim, .\weak (sensor_weak),
        .seg_en, .sense_en, .trim
    );

    always #(PERIOD / 2) clk = ~clk;

    // Gm of the model for each pattern of segment enables, indexed by
    // {seg_en_1, seg_en_0}. The trim raises every unit alike, so the steps hold
    // in both states.
    real gm_ms [4];
    int  checks = 0;
    int  failures = 0;

    function automatic real gm_of(input logic [1:0] segments);
        return gm_ms[segments];
    endfunction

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

    function automatic int mode_of_enables(input logic [1:0] segments);
        case (segments)
            2'b01:   return 1;
            2'b00:   return 2;
            default: return 0;
        endcase
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0t %s", $time, message);
    endtask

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
    task automatic check(input int mode, input logic [1:0] expected, input logic expected_trim, input string what);
        real step_db;
        checks++;
        if ((^{seg_en, trim}) === 1'bx) begin
            fail($sformatf("%s: unknown enables %b %b", what, seg_en, trim));
            return;
        end
        if (seg_en !== expected)
            fail($sformatf("%s: seg_en = %b, expected %b", what, seg_en, expected));
        if (trim !== expected_trim)
            fail($sformatf("%s: trim = %b, expected %b", what, trim, expected_trim));
        step_db = 20.0 * $log10(gm_of(seg_en) / gm_of(2'b11));
        if (step_db - nominal_db(mode) > TOLERANCE_DB || nominal_db(mode) - step_db > TOLERANCE_DB)
            fail($sformatf("%s: Gm step %.3f dB, nominal %.3f dB", what, step_db, nominal_db(mode)));
    endtask

    // The enables may move only on a rising clock edge or at reset, and all
    // of them on the same one.
    realtime last_edge = -1.0;
    always @(posedge clk) last_edge = $realtime;
    always @(seg_en or trim) begin
        if (rst_n === 1'b1 && $realtime != last_edge && $realtime > 0)
            fail($sformatf("enables moved between clock edges: %b %b", seg_en, trim));
    end

    // Window monitor: the length of each window in clock periods, counted
    // again from a strobe inside one, and trim may move only on the edge that
    // closes a window.
    int   window_cycles = 0;
    int   last_window = 0;
    int   windows = 0;
    logic sense_before = 1'b0;
    always @(posedge clk) begin
        logic strobe;
        strobe = retrim;
        #0.01;
        if (sense_en === 1'b1) begin
            if (sense_before !== 1'b1 || strobe === 1'b1)
                window_cycles = 0;
            window_cycles++;
        end else if (sense_before === 1'b1) begin
            last_window = window_cycles;
            windows++;
        end
        sense_before = sense_en;
    end

    logic trim_before = 1'b0;
    always @(posedge clk) begin
        logic closing;
        closing = sense_en;
        #0.02;
        if (rst_n === 1'b1 && trim !== trim_before && !(closing === 1'b1 && sense_en === 1'b0))
            fail($sformatf("trim moved to %b outside a window's last edge", trim));
        trim_before = trim;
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

    // A window from a retrim strobe. weak starts at first_level and takes
    // last_level on the falling edge that follows the window's edge number
    // change_at (the strobe's edge is number 0), then the window runs out.
    task automatic window_with(input logic first_level, input logic last_level, input int change_at);
        at_falling_edge();
        sensor_weak = first_level;
        retrim = 1'b1;
        @(posedge clk);
        at_falling_edge();
        retrim = 1'b0;
        for (int edge_number = 1; edge_number <= WINDOW; edge_number++) begin
            if (edge_number - 1 == change_at)
                sensor_weak = last_level;
            @(posedge clk);
            at_falling_edge();
        end
        if (change_at >= WINDOW)
            sensor_weak = last_level;
    endtask

    task automatic expect_window(input string what);
        if (last_window != WINDOW)
            fail($sformatf("%s: the window lasted %0d cycles, not %0d", what, last_window, WINDOW));
        if (sense_en !== 1'b0)
            fail($sformatf("%s: sense_en = %b after the window", what, sense_en));
    endtask

    int mode;
    int windows_before;

    initial begin
        $timeformat(-9, 2, " ns", 0);
        read_table();

        // reset selects full gain with the trim off, then the first window opens
        sensor_weak = 1'b0;
        reset_pulse();
        check(0, 2'b11, 1'b0, "after reset");
        if (sense_en !== 1'b0)
            fail("sense_en rose before the edge after reset release");
        @(posedge clk);
        #1 if (sense_en !== 1'b1)
            fail("sense_en did not rise on the edge after reset release");
        repeat (WINDOW) @(posedge clk);
        #1 expect_window("window after reset");
        check(0, 2'b11, 1'b0, "after the first window, weak low");

        // weak high through a window trims
        window_with(1'b1, 1'b1, WINDOW);
        expect_window("retrim window");
        check(0, 2'b11, 1'b1, "window with weak high");

        // the two synchroniser flops: the last edge takes weak as it stood two edges earlier
        window_with(1'b1, 1'b0, WINDOW - 2);
        check(0, 2'b11, 1'b1, "weak low after the window's edge N-2");
        window_with(1'b0, 1'b1, WINDOW - 2);
        check(0, 2'b11, 1'b0, "weak high after the window's edge N-2");
        window_with(1'b0, 1'b1, WINDOW - 3);
        check(0, 2'b11, 1'b1, "weak high after the window's edge N-3");
        window_with(1'b1, 1'b0, WINDOW - 3);
        check(0, 2'b11, 1'b0, "weak low after the window's edge N-3");

        // weak alone, outside a window, changes nothing
        for (int step = 0; step < 6; step++) begin
            at_falling_edge();
            sensor_weak = step[0];
            repeat (2) @(posedge clk);
            #1 check(0, 2'b11, 1'b0, $sformatf("weak %0d outside a window", step[0]));
        end

        // each code in turn, from every other code, untrimmed and trimmed; a load never moves trim
        for (int trimmed = 0; trimmed < 2; trimmed++) begin
            window_with(trimmed[0], trimmed[0], WINDOW);
            for (int from = 0; from < 4; from++) begin
                for (int to = 0; to < 4; to++) begin
                    load_code(from[1:0]);
                    check(mode_of(from[1:0]), expected_enables(from[1:0]), trimmed[0],
                          $sformatf("code %0d, trim %0d", from, trimmed));
                    load_code(to[1:0]);
                    check(mode_of(to[1:0]), expected_enables(to[1:0]), trimmed[0],
                          $sformatf("code %0d after %0d, trim %0d", to, from, trimmed));
                end
            end
        end

        // the code alone, with no load, changes nothing
        load_code(2'd2);
        for (int code = 0; code < 4; code++) begin
            at_falling_edge();
            gain_code = code[1:0];
            repeat (2) @(posedge clk);
            #1 check(2, 2'b00, 1'b1, $sformatf("code %0d without load", code));
        end

        // before its edge the load has not acted, after it every enable has moved
        at_falling_edge();
        gain_code = 2'd0;
        load = 1'b1;
        @(posedge clk);
        check(2, 2'b00, 1'b1, "just before the loading edge");
        #1 check(0, 2'b11, 1'b1, "just after the loading edge");
        at_falling_edge();
        load = 1'b0;

        // back-to-back loads, a new code at every edge
        at_falling_edge();
        load = 1'b1;
        for (int step = 0; step < 12; step++) begin
            gain_code = 2'((step * 3 + 1) % 4);
            mode = mode_of(gain_code);
            @(posedge clk);
            #1 check(mode, expected_enables(gain_code), 1'b1, $sformatf("back-to-back load %0d", step));
            at_falling_edge();
        end
        load = 1'b0;

        // a load on the window's last edge and the decision land together
        load_code(2'd1);
        at_falling_edge();
        sensor_weak = 1'b0;
        retrim = 1'b1;
        @(posedge clk);
        at_falling_edge();
        retrim = 1'b0;
        repeat (WINDOW - 1) begin
            @(posedge clk);
            at_falling_edge();
        end
        gain_code = 2'd2;
        load = 1'b1;
        @(posedge clk);
        check(1, 2'b01, 1'b1, "just before the last edge with a load");
        #1 check(2, 2'b00, 1'b0, "a load and the decision on one edge");
        at_falling_edge();
        load = 1'b0;

        // loads inside a window move the segments but not trim
        windows_before = windows;
        at_falling_edge();
        sensor_weak = 1'b1;
        retrim = 1'b1;
        @(posedge clk);
        at_falling_edge();
        retrim = 1'b0;
        for (int step = 0; step < 4; step++) begin
            load_code(2'(step % 3));
            check(mode_of(2'(step % 3)), expected_enables(2'(step % 3)), 1'b0, $sformatf("load %0d inside a window", step));
        end
        wait (sense_en === 1'b0);
        at_falling_edge();
        check(0, 2'b11, 1'b1, "after the window with loads");

        // a strobe inside a window starts it again, with one decision at its end
        windows_before = windows;
        at_falling_edge();
        sensor_weak = 1'b0;
        retrim = 1'b1;
        @(posedge clk);
        at_falling_edge();
        retrim = 1'b0;
        repeat (5) @(posedge clk);
        at_falling_edge();
        retrim = 1'b1;
        @(posedge clk);
        at_falling_edge();
        retrim = 1'b0;
        repeat (WINDOW) @(posedge clk);
        #1 expect_window("window restarted by a second strobe");
        if (windows != windows_before + 1)
            fail($sformatf("%0d windows closed for two strobes in one window, not 1", windows - windows_before));
        check(0, 2'b11, 1'b0, "after the restarted window");

        // reset asserts at once, between edges, and closes a window with the trim off
        window_with(1'b1, 1'b1, WINDOW);
        load_code(2'd2);
        at_falling_edge();
        retrim = 1'b1;
        @(posedge clk);
        at_falling_edge();
        retrim = 1'b0;
        gain_code = 2'd1;
        load = 1'b1;
        sensor_weak = 1'b0;
        #3 rst_n = 1'b0;
        #1 check(0, 2'b11, 1'b0, "reset asserted between edges");
        if (sense_en !== 1'b0)
            fail("sense_en stayed high through reset");
        @(posedge clk);
        #1 check(0, 2'b11, 1'b0, "reset held through an edge with load");

        // release: the synchroniser holds full gain for two edges, then load acts
        #3 rst_n = 1'b1;
        @(posedge clk);
        #1 check(0, 2'b11, 1'b0, "first edge after release");
        @(posedge clk);
        #1 check(0, 2'b11, 1'b0, "second edge after release");
        @(posedge clk);
        #1 check(1, 2'b01, 1'b0, "third edge after release");
        at_falling_edge();
        load = 1'b0;
        wait (sense_en === 1'b0);
        #1 expect_window("window after the second reset");

        // the reserved code is full gain
        load_code(2'd2);
        load_code(2'd3);
        check(0, 2'b11, 1'b0, "reserved code");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
