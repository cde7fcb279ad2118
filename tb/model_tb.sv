// Stimulus and recorder around the real-number model: a sine or a bit file at the incident input
`timescale 1ps / 1ps

// Icarus 13 cannot pass a string parameter on from a parameter, so the parameter file and
// the seed come in as macros (iverilog -D'MODEL_PARAMS="FILE"' -DMODEL_SEED=N).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "readout_model.params"
`endif
`ifndef MODEL_SEED
`define MODEL_SEED 1
`endif

module model_tb;

  real incident = 0.0;
  real outp, outn;
  logic en = 1'b0;
  logic en_idet = 1'b0;

  readout_model #(.PARAMS(`MODEL_PARAMS), .SEED(`MODEL_SEED)) dut (
    .incident(incident), .en(en), .en_idet(en_idet), .outp(outp), .outn(outn));

  // settings
  string mode, wave, bits_file;
  real amplitude, frequency, offset;
  longint bit_ps, edge_ps, lead_ps, from_ps, stop_ps, every, enable_ps, idet_ps;
  byte bits [$];

  real level, previous, share;
  longint now, index, bit_start;
  int handle, character;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: +mode=sine or +mode=bits is needed");
    if (!$value$plusargs("wave=%s", wave)) $fatal(1, "model_tb: +wave=FILE is needed");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: +amplitude is needed");
    if (!$value$plusargs("stop_ps=%d", stop_ps)) $fatal(1, "model_tb: +stop_ps is needed");
    if (!$value$plusargs("from_ps=%d", from_ps)) from_ps = 0;
    if (!$value$plusargs("every=%d", every)) every = 1;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if (!$value$plusargs("enable_ps=%d", enable_ps)) enable_ps = 0;
    if (!$value$plusargs("idet_ps=%d", idet_ps)) idet_ps = enable_ps;

    if (mode == "sine") begin
      if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_tb: +frequency is needed");
    end else if (mode == "bits") begin
      if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "model_tb: +bits=FILE is needed");
      if (!$value$plusargs("bit_ps=%d", bit_ps)) bit_ps = 1000;
      if (!$value$plusargs("edge_ps=%d", edge_ps)) edge_ps = 100;
      if (!$value$plusargs("lead_ps=%d", lead_ps)) lead_ps = 0;
      handle = $fopen(bits_file, "r");
      if (handle == 0) $fatal(1, "model_tb: cannot open %s", bits_file);
      character = $fgetc(handle);
      while (character >= 0) begin
        if (character == "0" || character == "1") bits.push_back(character == "1");
        else if (!(character == " " || character == "\n" || character == "\r" || character == "\t"))
          $fatal(1, "model_tb: %s holds a character other than 0 and 1", bits_file);
        character = $fgetc(handle);
      end
      $fclose(handle);
      if (bits.size() == 0) $fatal(1, "model_tb: %s holds no bit", bits_file);
    end else
      $fatal(1, "model_tb: unknown mode %s", mode);

    handle = $fopen(wave, "w");
    if (handle == 0) $fatal(1, "model_tb: cannot write %s", wave);
    $fdisplay(handle, "time vin voc vout vcm");

    // enables
    #(enable_ps) en = 1'b1;
    #(idet_ps - enable_ps) en_idet = 1'b1;
  end

  // stimulus, set between the model's steps so that the order of events does not matter
  initial begin
    #2;
    forever begin
      stimulus();
      #10;
    end
  end

  task stimulus();
    now = $time;
    if (mode == "sine")
      incident = offset + amplitude * $sin(2.0 * 3.141592653589793 * frequency * now * 1e-12);
    else begin
      // the first bit is held through the lead-in, then each bit ramps over edge_ps
      index = now < lead_ps ? 0 : (now - lead_ps) / bit_ps;
      if (index >= bits.size()) index = bits.size() - 1;
      bit_start = lead_ps + index * bit_ps;
      level = bits[index] ? 0.5 : -0.5;
      previous = index == 0 ? level : (bits[index - 1] ? 0.5 : -0.5);
      share = now < bit_start ? 1.0 : (now - bit_start) * 1.0 / edge_ps;
      if (share > 1.0) share = 1.0;
      incident = offset + amplitude * (previous + share * (level - previous));
    end
  endtask

  // recorder, between the model's steps
  initial begin
    #5;
    forever begin
      if ($time >= from_ps && (($time - 5) / 10) % every == 0)
        $fdisplay(handle, "%.5e %.6e %.6e %.6e %.6e", $time * 1e-12, incident, dut.voc, outp - outn, 0.5 * (outp + outn));
      if ($time >= stop_ps) begin
        $fclose(handle);
        $finish;
      end
      #10;
    end
  end
endmodule
