// Sequence rules of readout_ctrl, checked at every clock
//
// Each rising edge of clk samples the cycle that it ends, so en, en_idet, ready
// and acquire are the values the design held during that cycle and cfg_enable and
// cfg_mode the values it sampled at the cycle's start edge one sample earlier.
`timescale 1ns / 1ps

module readout_rules #(
    parameter int unsigned START_CLOCKS  = 240,
    parameter int unsigned SETTLE_CLOCKS = 16,
    parameter int unsigned EARLIEST_READY = 144
) (
    input logic clk,
    input logic rst_n,
    input logic cfg_enable,
    input logic cfg_mode,
    input logic en,
    input logic en_idet,
    input logic ready,
    input logic acquire
);

    int failures = 0;
    int cycle = 0;

    // cycles since the last rise of en and since the last edge of en_idet
    int since_en = 0;
    int since_idet = 0;

    // the previous sample, and cfg_enable two samples back
    logic enable_before = 1'b0, mode_before = 1'b0;
    logic enable_older = 1'b0;
    logic en_before = 1'b0, idet_before = 1'b0, ready_before = 1'b0, acquire_before = 1'b0;
    logic known = 1'b0;

    // a reset shorter than a clock is seen by no edge
    logic reset_seen = 1'b0;
    always @(negedge rst_n) reset_seen = 1'b1;

    // the design leaves reset through a two-stage synchroniser
    localparam int RELEASE_CLOCKS = 3;
    int since_release = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL rule, cycle %0d, %0.2f ns: %s", cycle, $realtime, what);
    endtask

    // Icarus gives 1 for $isunknown of a concatenation, so reduce first
    function automatic bit unknown(input logic [5:0] bits);
        return (^bits) === 1'bx;
    endfunction

    always @(posedge clk) begin
        cycle++;
        since_release = (rst_n !== 1'b1 || reset_seen) ? 0 : since_release + 1;
        reset_seen = 1'b0;
        if (since_release < RELEASE_CLOCKS || unknown({cfg_enable, cfg_mode, en, en_idet, ready, acquire})) begin
            // reset is the reset test's
            known = 1'b0;
        end else begin
            if (known) begin
                since_en = (en && !en_before) ? 0 : since_en + 1;
                since_idet = (en_idet != idet_before) ? 0 : since_idet + 1;

                // enables
                if (en_idet && !en) fail("en_idet high while en is low");
                if (ready && !en) fail("ready high while en is low");
                if (en && !en_before && !enable_before) fail("en rose without cfg_enable");
                if (!en && enable_older && enable_before) fail("en low after two clocks of cfg_enable");

                // ready
                if (ready && !ready_before) begin
                    if (since_en < EARLIEST_READY) fail($sformatf("ready rose %0d clocks after en", since_en));
                    if (since_idet < SETTLE_CLOCKS)
                        fail($sformatf("ready rose %0d clocks after an en_idet edge", since_idet));
                    if (en_idet !== mode_before) fail("ready rose with en_idet unequal to cfg_mode");
                end
                if (!ready && en && enable_before && since_en >= START_CLOCKS + SETTLE_CLOCKS
                    && since_idet >= SETTLE_CLOCKS)
                    fail("ready late, both waits are over");
                if (ready && !enable_before) fail("ready high a clock after cfg_enable was low");
                if (ready_before && ready && mode_before != idet_before)
                    fail("ready held through a change of cfg_mode");

                // en_idet follows cfg_mode after the start wait only
                if (en_idet != idet_before) begin
                    if (en_idet && !(enable_before && mode_before))
                        fail("en_idet rose without cfg_enable and cfg_mode");
                    if (en_idet && since_en < START_CLOCKS)
                        fail($sformatf("en_idet rose %0d clocks after en, inside the start wait", since_en));
                    if (!en_idet && enable_before && mode_before)
                        fail("en_idet fell with cfg_enable and cfg_mode high");
                end
                if (ready_before && enable_before && mode_before != idet_before && en_idet != mode_before)
                    fail("a change of cfg_mode in the running state did not reach en_idet");

                // power-down order
                if (!enable_before && en_idet) fail("en_idet high a clock after cfg_enable was low");
                if (!enable_older && !enable_before && en) fail("en high two clocks after cfg_enable was low");
                if (!en && en_before && idet_before) fail("en fell before en_idet was cleared");

                // acquire from the rise of en to the first ready
                if (acquire && !en) fail("acquire high while en is low");
                if (acquire && ready) fail("acquire high while ready is high");
                if (en && !en_before && !acquire) fail("en rose without acquire");
                if (acquire && !acquire_before && !(en && !en_before)) fail("acquire rose without en");
                if (!acquire && acquire_before && enable_before && !(ready && !ready_before))
                    fail("acquire fell before ready rose");
                if (acquire && !enable_before) fail("acquire high a clock after cfg_enable was low");
            end
            known = 1'b1;
        end
        enable_older = enable_before;
        enable_before = cfg_enable;
        mode_before = cfg_mode;
        en_before = en;
        idet_before = en_idet;
        ready_before = ready;
        acquire_before = acquire;
    end

endmodule
