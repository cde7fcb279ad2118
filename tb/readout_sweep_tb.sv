// readout_ctrl alone under the sequence rules, with a mode change at every clock of both waits
`timescale 1ns / 1ps

module readout_sweep_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cfg_enable = 1'b0;
    logic cfg_mode = 1'b0;
    logic en, en_idet, ready, acquire;

    int failures = 0;
    int runs = 0;

    localparam int START = 240;
    localparam int SETTLE = 16;

    readout_ctrl dut (.*);
    readout_rules #(.START_CLOCKS(START), .SETTLE_CLOCKS(SETTLE)) rules (.*);

    always #10 clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL sweep, %0.2f ns: %s", $realtime, what);
    endtask

    `include "readout_sequence.svh"

    task automatic power_down;
        cfg_enable = 1'b0;
        clocks(3);
        if (en || en_idet || ready || acquire) fail("outputs high after a power-down");
    endtask

    initial begin
        if (dut.START_CLOCKS != START || dut.SETTLE_CLOCKS != SETTLE)
            fail("the sweep's wait lengths differ from the design's");

        clocks(3);
        rst_n = 1'b1;
        clocks(3);

        // one change of cfg_mode at every clock of the start wait and of the first settle wait
        for (int start_mode = 0; start_mode < 2; start_mode++) begin
            for (int at = 0; at <= START + SETTLE + 1; at++) begin
                cfg_mode = start_mode[0];
                cfg_enable = 1'b1;
                clocks(at);
                cfg_mode = ~cfg_mode;
                // en rises on the first edge, en_idet takes cfg_mode START edges later,
                // and the last change meets ready already high
                if (at <= START)
                    expect_ready_in(START + SETTLE + 1 - at, 1'b1, $sformatf("change %0d clocks into the start", at));
                else
                    expect_ready_in(SETTLE + 1, at <= START + SETTLE, $sformatf("change %0d clocks after the start wait", at));
                runs++;
                power_down();
            end
        end

        // a second change at every clock of the settle wait that a running change starts
        cfg_mode = 1'b0;
        cfg_enable = 1'b1;
        expect_ready_in(START + SETTLE + 1, 1'b1, "start before the settle sweep");
        for (int at = 1; at <= SETTLE; at++) begin
            cfg_mode = ~cfg_mode;
            clocks(at);
            if (ready) fail("ready held through a mode change");
            cfg_mode = ~cfg_mode;
            expect_ready_in(SETTLE + 1, 1'b0, $sformatf("second change %0d clocks into the settle wait", at));
            runs++;
        end

        // cfg_enable dropped at every clock of both waits
        for (int at = 1; at <= START + SETTLE + 1; at++) begin
            power_down();
            cfg_mode = at[0];
            cfg_enable = 1'b1;
            clocks(at);
            cfg_enable = 1'b0;
            clocks(1);
            if (ready || en_idet || acquire)
                fail($sformatf("ready, en_idet or acquire high a clock after cfg_enable fell at %0d", at));
            clocks(1);
            if (en) fail($sformatf("en high two clocks after cfg_enable fell at %0d", at));
            runs++;
        end

        $display("sweep_runs = %0d", runs);
        $display("sweep_failures = %0d", failures + rules.failures);
        if (failures + rules.failures != 0) $fatal(1, "readout_ctrl sweep failed");
        $finish;
    end

    initial begin
        #100ms;
        $fatal(1, "the sweep did not finish");
    end

endmodule
