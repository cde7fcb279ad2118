// Reset test of readout_ctrl from unknown register state
`timescale 1ns / 1ps

module readout_reset_tb;

    localparam int HELD_CLOCKS = 5;
    localparam int AFTER_CLOCKS = 20;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic cfg_enable = 1'bx;
    logic cfg_mode = 1'bx;
    logic en, en_idet, ready, acquire;

    int unknown_outputs = 0;
    int failures = 0;
    int samples = 0;

    readout_ctrl dut (.*);
    readout_rules rules (.*);

    // The clock starts after the first reset assertion, because an edge that met
    // unknown state would take the design's default branch in Icarus and hide it
    initial begin
        #30;
        forever #10 clk = ~clk;
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL reset, %0.2f ns: %s", $realtime, what);
    endtask

    // One sample of the four outputs: each unknown one counts, and in reset or
    // before cfg_enable a known one must be low
    task automatic sample(input string what, input bit must_be_low);
        logic [3:0] outputs = {en, en_idet, ready, acquire};
        samples++;
        for (int index = 0; index < 4; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown_outputs++;
            else if (must_be_low && outputs[index]) fail($sformatf("%s: an output is high", what));
        end
        if ((^outputs) === 1'bx)
            $display("UNKNOWN %0.2f ns, %s: en %b en_idet %b ready %b acquire %b", $realtime, what, en, en_idet, ready, acquire);
    endtask

    task automatic clocks(input int count, input string what, input bit must_be_low);
        repeat (count) begin
            @(posedge clk);
            #1 sample(what, must_be_low);
        end
    endtask

    // Reset held with the inputs unknown, then released with them low
    task automatic reset_from(input string what, input realtime assert_at, input bit inputs_unknown);
        #(assert_at) rst_n = 1'b0;
        #0.1 sample({what, ", at assertion"}, 1'b1);
        if (inputs_unknown) begin
            cfg_enable = 1'bx;
            cfg_mode = 1'bx;
        end
        clocks(HELD_CLOCKS, {what, ", held"}, 1'b1);
        @(negedge clk);
        cfg_enable = 1'b0;
        cfg_mode = 1'b0;
        rst_n = 1'b1;
        clocks(AFTER_CLOCKS, {what, ", released"}, 1'b1);
    endtask

    // A start-up after release, checked for unknown outputs at every clock
    task automatic start_up(input string what, input logic mode);
        @(negedge clk);
        cfg_mode = mode;
        cfg_enable = 1'b1;
        clocks(dut.START_CLOCKS + dut.SETTLE_CLOCKS + 4, what, 1'b0);
        if (ready !== 1'b1) fail($sformatf("%s: ready not high after the start-up", what));
        if (acquire !== 1'b0) fail($sformatf("%s: acquire not low after the start-up", what));
    endtask

    initial begin
        if (dut.START_CLOCKS != rules.START_CLOCKS || dut.SETTLE_CLOCKS != rules.SETTLE_CLOCKS)
            fail("the rules' wait lengths differ from the design's");

        // power-on: every register, rst_n and the inputs unknown
        reset_from("power-on", 4.3, 1'b1);
        start_up("start-up after power-on", 1'b1);

        // reset while running, shorter than a clock and off the clock edges
        #7.5 rst_n = 1'b0;
        #0.1 sample("short reset while running, at assertion", 1'b1);
        #3 rst_n = 1'b1;
        cfg_enable = 1'b0;
        clocks(AFTER_CLOCKS, "short reset while running, released", 1'b1);
        start_up("start-up after the short reset", 1'b0);

        // reset held while running, inputs unknown
        reset_from("reset while running", 4.2, 1'b1);

        // release with cfg_enable high: en must wait for the synchroniser
        rst_n = 1'b0;
        clocks(2, "reset before a release with cfg_enable high", 1'b1);
        @(negedge clk);
        cfg_enable = 1'b1;
        rst_n = 1'b1;
        @(posedge clk);
        #1 sample("first edge after a release with cfg_enable high", 1'b1);
        clocks(3, "release with cfg_enable high", 1'b0);
        if (en !== 1'b1 || acquire !== 1'b1)
            fail("en or acquire not high three clocks after a release with cfg_enable high");
        @(negedge clk);
        cfg_enable = 1'b0;
        clocks(3, "power-down after a release with cfg_enable high", 1'b0);

        // release on a rising clock edge
        rst_n = 1'b0;
        @(posedge clk);
        rst_n = 1'b1;
        clocks(AFTER_CLOCKS, "release on a clock edge", 1'b1);
        start_up("start-up after a release on an edge", 1'b1);

        $display("reset_samples = %0d", samples);
        $display("reset_failures = %0d", failures + rules.failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures + rules.failures + unknown_outputs != 0) $fatal(1, "readout_ctrl reset test failed");
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "the reset test did not finish");
    end

endmodule
