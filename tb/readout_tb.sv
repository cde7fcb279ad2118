// readout_ctrl driving the real-number model, with bits at 1 Gb/s checked after ready
`timescale 1ns / 1ps

// Icarus passes only a literal to the model's string parameter, so the file comes as a macro
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "readout_model.params"
`endif

module readout_tb;

    localparam int START = 240;
    localparam int SETTLE = 16;

    // open-circuit swing at the detector, and the bit checker's threshold
    localparam real VOC_PP = 2e-3;
    localparam real REFERENCE_GAIN_DB = 26.0;
    localparam real BIT_NS = 1.0;
    localparam real EDGE_NS = 0.1;
    localparam real PI = 3.141592653589793;

    // The model steps on every 10 ps, so bits start and are sliced 5 ps off that
    // grid, to avoid a race between the bench and the model in one time step
    localparam real FIRST_BIT_NS = 0.255;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cfg_enable = 1'b0;
    logic cfg_mode = 1'b0;
    logic en, en_idet, ready, acquire;
    real incident = 0.0;
    real outp, outn;

    int failures = 0;
    int bits_counted = 0;
    int bits_wrong = 0;

    readout_ctrl dut (.*);
    readout_rules #(.START_CLOCKS(START), .SETTLE_CLOCKS(SETTLE)) rules (.*);
    readout_model #(.PARAMS(`MODEL_PARAMS), .SEED(1)) model (
        .incident(incident), .en(en), .en_idet(en_idet), .outp(outp), .outn(outn));

    always #10 clk = ~clk;

    task automatic fail(input string what, input int count = 1);
        failures += count;
        if (failures <= 20) $display("FAIL bench, %0.2f ns: %s", $realtime, what);
    endtask

    // Parameter file, read as the model reads it
    real det_vth, det_nvt, det_vg, det_vg0, det_isat0, idet;
    real ftd_pole_hz, g1_pole_hz, g2_pole_hz, g3_pole_hz, sf_pole_hz;
    int found = 0;

    function automatic string trim(string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" || text[last] == "\r")) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic int find(string text, byte mark);
        for (int index = 0; index < text.len(); index++)
            if (text[index] == mark) return index;
        return -1;
    endfunction

    task automatic take(string name, real value);
        found++;
        if (name == "det_vth") det_vth = value;
        else if (name == "det_nvt") det_nvt = value;
        else if (name == "det_vg") det_vg = value;
        else if (name == "det_vg0") det_vg0 = value;
        else if (name == "det_isat0") det_isat0 = value;
        else if (name == "idet") idet = value;
        else if (name == "ftd_pole_hz") ftd_pole_hz = value;
        else if (name == "g1_pole_hz") g1_pole_hz = value;
        else if (name == "g2_pole_hz") g2_pole_hz = value;
        else if (name == "g3_pole_hz") g3_pole_hz = value;
        else if (name == "sf_pole_hz") sf_pole_hz = value;
        else found--;
    endtask

    task automatic read_params();
        int handle, split;
        string line, name;
        real value;
        handle = $fopen(`MODEL_PARAMS, "r");
        if (handle == 0) $fatal(1, "cannot open the parameter file %s", `MODEL_PARAMS);
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            split = find(line, "#");
            if (split == 0) line = "";
            else if (split > 0) line = line.substr(0, split - 1);
            split = find(line, "=");
            if (split <= 0) continue;
            name = trim(line.substr(0, split - 1));
            if ($sscanf(line.substr(split + 1, line.len() - 1), "%f", value) == 1) take(name, value);
        end
        $fclose(handle);
        if (found != 11) $fatal(1, "%s lacks a detector or pole value the bench needs", `MODEL_PARAMS);
    endtask

    // Detector responsivity and current ratio, as benches/detector.spice and the model have them
    function automatic real vov(real vg);
        return det_nvt * $ln(1.0 + $exp((vg - det_vth) / det_nvt));
    endfunction

    real responsivity, ratio, amplitude_open, amplitude_driven, latency_ns, threshold;

    task automatic derive();
        real slope, isat;
        slope = 1.0 / (1.0 + $exp((det_vth - det_vg) / det_nvt));
        responsivity = slope / vov(det_vg);
        isat = det_isat0 * (vov(det_vg) / vov(det_vg0)) ** 2;
        ratio = idet / isat;
        if (ratio > 0.9) ratio = 0.9;
        amplitude_open = VOC_PP / responsivity;
        amplitude_driven = VOC_PP * (1.0 - ratio) / responsivity;

        // group delay of the five low-pass poles, and half an edge
        latency_ns = 1e9 / (2.0 * PI) * (1.0 / ftd_pole_hz + 1.0 / g1_pole_hz + 1.0 / g2_pole_hz
                                         + 1.0 / g3_pole_hz + 1.0 / sf_pole_hz) + EDGE_NS / 2.0;
        threshold = VOC_PP * 10.0 ** (REFERENCE_GAIN_DB / 20.0) / 4.0;
        $display("responsivity %0.3f /V, id/isat %0.3f, incident %0.4g V^2 open-drain and %0.4g current-driven, latency %0.3f ns",
                 responsivity, ratio, amplitude_open, amplitude_driven, latency_ns);
    endtask

    // Transmitter: PRBS-7 at 1 Gb/s, amplitude set by the mode the detector is in
    bit sent [$];
    bit counted [$];
    logic [6:0] lfsr = 7'h7f;

    initial begin
        real target, begin_level;
        bit value;
        #(FIRST_BIT_NS);
        forever begin
            value = lfsr[6];
            lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
            sent.push_back(value);
            counted.push_back(ready === 1'b1);
            target = value ? (en_idet === 1'b1 ? amplitude_driven : amplitude_open) : 0.0;
            begin_level = incident;
            for (int step = 1; step <= 10; step++) begin
                if (target != begin_level) incident = begin_level + (target - begin_level) * step / 10.0;
                #(EDGE_NS / 10.0);
            end
            #(BIT_NS - EDGE_NS);
        end
    end

    // Receiver: each bit sliced at its centre plus the chain's latency, and
    // decided at zero as a slicer and the transistor benches' bit checker do. A
    // window is a stretch of bits sent and sampled while ready is high; its mean
    // is printed only.
    real window [$];
    bit expected [$];
    int windows = 0;

    task automatic close_window();
        real mean = 0.0;
        real margin, worst = 1.0;
        int wrong = 0;
        if (window.size() == 0) return;
        foreach (window[index]) mean += window[index];
        mean /= window.size();
        foreach (window[index]) begin
            margin = expected[index] ? window[index] : -window[index];
            if (margin <= threshold) wrong++;
            if (margin < worst) worst = margin;
        end
        windows++;
        bits_counted += window.size();
        bits_wrong += wrong;
        $display("window %0d ending %0.1f ns: %0d bits, %0d wrong, mean %0.2f mV, least margin %0.2f mV over %0.2f mV",
                 windows, $realtime, window.size(), wrong, mean * 1e3, worst * 1e3, threshold * 1e3);
        if (wrong != 0) fail($sformatf("%0d wrong bits in window %0d", wrong, windows), wrong);
        window.delete();
        expected.delete();
    endtask

    initial begin
        bit value, take_it;
        wait (latency_ns > 0.0);
        #(FIRST_BIT_NS + $floor((BIT_NS / 2.0 + latency_ns) * 100.0 + 0.5) / 100.0);
        forever begin
            value = sent.pop_front();
            take_it = counted.pop_front();
            if (take_it && ready === 1'b1) begin
                window.push_back(outp - outn);
                expected.push_back(value);
            end else begin
                close_window();
            end
            #(BIT_NS);
        end
    end

    // Sequencing
    `include "readout_sequence.svh"

    // bits received while ready stays high
    task automatic receive(input int count, input string what);
        int already = bits_counted + window.size();
        clocks(int'($ceil(count * BIT_NS / 20.0)) + 1);
        if (bits_counted + window.size() - already < count)
            fail($sformatf("%s: %0d bits counted, fewer than %0d", what, bits_counted + window.size() - already, count));
    endtask

    task automatic power_down(input string what);
        cfg_enable = 1'b0;
        clocks(1);
        if (ready || en_idet || acquire)
            fail($sformatf("%s: ready, en_idet or acquire high a clock after cfg_enable fell", what));
        clocks(1);
        if (en) fail($sformatf("%s: en high two clocks after cfg_enable fell", what));
        clocks(1);
    endtask

    initial begin
        if (dut.START_CLOCKS != START || dut.SETTLE_CLOCKS != SETTLE)
            fail("the bench's wait lengths differ from the design's");
        read_params();
        derive();

        // Power-up, open-drain
        clocks(3);
        rst_n = 1'b1;
        clocks(3);
        cfg_enable = 1'b1;
        expect_ready_in(START + SETTLE + 1, 1'b1, "power-up, open-drain");
        receive(150, "open-drain after power-up");

        // Mode change in the running state
        cfg_mode = 1'b1;
        clocks(1);
        if (ready) fail("ready held through a mode change");
        expect_ready_in(SETTLE, 1'b0, "change to current-driven");
        receive(150, "current-driven after a mode change");

        // A second change at every clock of the settle wait
        for (int at = 1; at <= SETTLE; at++) begin
            cfg_mode = ~cfg_mode;
            clocks(at);
            cfg_mode = ~cfg_mode;
            expect_ready_in(SETTLE + 1, 1'b0, $sformatf("second change %0d clocks into the settle wait", at));
            receive(40, $sformatf("after a second change %0d clocks into the settle wait", at));
        end

        // Power-down, then power-up with cfg_mode changing at every clock of the start wait
        power_down("power-down");
        cfg_mode = 1'b0;
        cfg_enable = 1'b1;
        for (int at = 0; at <= START + 4; at++) begin
            clocks(1);
            cfg_mode = ~cfg_mode;
        end
        expect_ready_in(SETTLE + 1, 1'b1, "power-up through changes at every clock of the start wait");
        receive(150, "current-driven after the second power-up");

        // Back to open-drain, and power-down
        cfg_mode = 1'b0;
        clocks(1);
        expect_ready_in(SETTLE, 1'b0, "change to open-drain");
        receive(150, "open-drain after a mode change");
        power_down("final power-down");
        clocks(2);
        close_window();

        $display("bits_counted = %0d", bits_counted);
        $display("bits_wrong = %0d", bits_wrong);
        $display("bench_failures = %0d", failures + rules.failures);
        if (failures + rules.failures != 0) $fatal(1, "readout bench around the model failed");
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "the bench around the model did not finish");
    end

endmodule
