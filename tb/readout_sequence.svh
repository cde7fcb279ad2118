// Sequencing tasks shared by the logic benches: inputs change between edges, and
// each bench has its own fail task and clk, ready, en_idet, acquire and cfg_mode signals.

task automatic clocks(input int count);
    repeat (count) @(negedge clk);
endtask

// ready must be high exactly `due` clocks from now and low before, with acquire
// at `acquiring` until then (high only before the first ready after en) and low after
task automatic expect_ready_in(input int due, input bit acquiring, input string what);
    for (int clock = 1; clock <= due; clock++) begin
        clocks(1);
        if (clock < due && ready) begin
            fail($sformatf("%s: ready %0d clocks early", what, due - clock));
            return;
        end
        if (clock < due && acquire !== acquiring) begin
            fail($sformatf("%s: acquire %b %0d clocks before ready", what, acquire, due - clock));
            return;
        end
    end
    if (!ready) fail($sformatf("%s: ready not high when due", what));
    else if (en_idet !== cfg_mode) fail($sformatf("%s: en_idet differs from cfg_mode", what));
    else if (acquire !== 1'b0) fail($sformatf("%s: acquire still high with ready", what));
endtask
