// Self-checking sequence test of readout_ctrl
`timescale 1ns / 1ps

module readout_ctrl_tb;

    localparam int START = 240;
    localparam int SETTLE = 16;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cfg_enable = 1'b0;
    logic cfg_mode = 1'b0;
    logic en, en_idet, ready, acquire;

    int failures = 0;
    int unknown_outputs = 0;
    int cycle = 0;

    readout_ctrl dut (.*);

    always #10 clk = ~clk;

    // Icarus returns 1 for $isunknown of a concatenation, so reduce first
    function automatic logic unknown(input logic [3:0] bits);
        return (^bits) === 1'bx;
    endfunction

    task automatic fail(input string what);
        failures++;
        $display("FAIL cycle %0d: %s", cycle, what);
    endtask

    // Monitor
    int since_en = 0;
    int since_idet_edge = 0;
    logic en_prev = 1'b0, idet_prev = 1'b0, ready_prev = 1'b0, acquire_prev = 1'b0;
    logic enable_seen = 1'b0;

    always @(posedge clk) begin
        #1;
        cycle++;
        if (unknown({en, en_idet, ready, acquire})) begin
            if (rst_n) fail("unknown output");
        end else begin
            since_en = (en && !en_prev) ? 0 : since_en + 1;
            since_idet_edge = (en_idet != idet_prev) ? 0 : since_idet_edge + 1;
            if (ready && !ready_prev) begin
                if (since_en < START + SETTLE) fail($sformatf("ready %0d clocks after en", since_en));
                if (since_idet_edge < SETTLE) fail($sformatf("ready %0d clocks after an en_idet edge", since_idet_edge));
                if (en_idet !== cfg_mode) fail("ready rose with en_idet unequal to cfg_mode");
            end
            if (ready && !en) fail("ready high while en low");
            if (en_idet && !en) fail("en_idet high while en low");
            if (!enable_seen && ready) fail("ready still high a clock after cfg_enable fell");
            if (rst_n && !en && en_prev && idet_prev) fail("en_idet not cleared a clock before en");

            // acquire from en to the first ready
            if (acquire && !en) fail("acquire high while en low");
            if (acquire && ready) fail("acquire high while ready high");
            if (en && !en_prev && !acquire) fail("en rose without acquire");
            if (acquire && !acquire_prev && !(en && !en_prev)) fail("acquire rose without en");
            if (acquire_prev && !acquire && enable_seen && !(ready && !ready_prev)) fail("acquire fell before ready rose");
            if (!enable_seen && acquire) fail("acquire still high a clock after cfg_enable fell");
            en_prev = en;
            idet_prev = en_idet;
            ready_prev = ready;
            acquire_prev = acquire;
        end
    end

    // cfg_enable as sampled by the edge just gone
    always @(posedge clk) enable_seen <= cfg_enable;

    task automatic clocks(input int n);
        repeat (n) @(negedge clk);
    endtask

    task automatic expect_ready(input int limit, input string what);
        int waited = 0;
        clocks(2);
        while (!ready && waited < limit) begin
            clocks(1);
            waited++;
        end
        if (!ready) fail($sformatf("%s: ready not high within %0d clocks", what, limit));
        else if (en_idet !== cfg_mode) fail($sformatf("%s: en_idet differs from cfg_mode", what));
    endtask

    task automatic power_down;
        cfg_enable = 1'b0;
        clocks(4);
        if (en || en_idet || ready || acquire) fail("outputs still high after cfg_enable fell");
    endtask

    task automatic check_reset_outputs(input string what);
        if (unknown({en, en_idet, ready, acquire})) begin
            unknown_outputs++;
            fail($sformatf("%s: unknown output in reset", what));
        end else if (en || en_idet || ready || acquire) begin
            fail($sformatf("%s: output high in reset", what));
        end
    endtask

    initial begin
        if (dut.START_CLOCKS != START || dut.SETTLE_CLOCKS != SETTLE)
            fail("the test's wait lengths differ from the design's");

        // Reset
        #1 rst_n = 1'b0;
        #2;
        check_reset_outputs("power-on");
        clocks(3);
        rst_n = 1'b1;
        clocks(3);
        check_reset_outputs("after release");

        // Plain start-up, both modes
        for (int mode = 0; mode < 2; mode++) begin
            cfg_mode = mode[0];
            cfg_enable = 1'b1;
            clocks(START + SETTLE - 2);
            if (ready) fail("ready early in plain start-up");
            expect_ready(4, "plain start-up");
            power_down();
        end

        // A mode change at every clock of the start-up wait
        for (int at = 0; at < START + SETTLE; at++) begin
            cfg_mode = 1'b0;
            cfg_enable = 1'b1;
            clocks(at);
            cfg_mode = 1'b1;
            expect_ready(START + 2 * SETTLE + 2, $sformatf("mode change %0d clocks into start-up", at));
            power_down();
        end

        // A change and its return at every clock of the settle wait
        cfg_mode = 1'b0;
        cfg_enable = 1'b1;
        expect_ready(START + SETTLE + 2, "start-up before mode changes");
        for (int at = 0; at < SETTLE + 1; at++) begin
            cfg_mode = ~cfg_mode;
            clocks(1);
            if (ready) fail("ready not dropped by a mode change");
            clocks(at);
            cfg_mode = ~cfg_mode;
            expect_ready(2 * SETTLE + 2, $sformatf("mode returned %0d clocks into the settle wait", at));
            clocks(5);
        end

        // cfg_enable dropped in each wait
        for (int at = 1; at < START + SETTLE + 3; at += 13) begin
            power_down();
            cfg_enable = 1'b1;
            clocks(at);
            cfg_enable = 1'b0;
            clocks(1);
            if (ready) fail("ready high a clock after cfg_enable fell");
            clocks(3);
            if (en || en_idet) fail($sformatf("en or en_idet high after cfg_enable fell at %0d", at));
        end

        // Reset in the running state
        cfg_enable = 1'b1;
        cfg_mode = 1'b1;
        expect_ready(START + SETTLE + 2, "start-up before reset");
        #5 rst_n = 1'b0;
        #1 check_reset_outputs("reset while running");
        cfg_enable = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        clocks(3);
        check_reset_outputs("release after running");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0) $fatal(1, "readout_ctrl sequence test failed");
        $finish;
    end

endmodule
