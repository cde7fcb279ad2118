// Stand-in for the real-number model in the logic bench's tests: the detector's
// open-circuit voltage less its 200 ns running average, as the chain's couplings
// take it off, times a flat gain, with no noise, poles or limit
`timescale 1ps / 1ps

module readout_model #(parameter string PARAMS = "readout_model.params", parameter int SEED = 1)
  (input real incident, input logic en, input logic en_idet, output real outp, output real outn);

  localparam real STEP_PS = 10.0;
  localparam real AVERAGE_PS = 200000.0;

  real gain, responsivity, ratio, voc, average;

  initial begin
    if (!$value$plusargs("stub_gain=%f", gain)) $fatal(1, "stub: +stub_gain is needed");
    if (!$value$plusargs("stub_responsivity=%f", responsivity)) $fatal(1, "stub: +stub_responsivity is needed");
    if (!$value$plusargs("stub_ratio=%f", ratio)) $fatal(1, "stub: +stub_ratio is needed");
    outp = 0.0;
    outn = 0.0;
    average = 0.0;
  end

  always #(STEP_PS) begin
    voc = incident * responsivity / (en_idet === 1'b1 ? 1.0 - ratio : 1.0);
    average += (voc - average) * STEP_PS / AVERAGE_PS;
    outp = en === 1'b1 ? 0.77 + 0.5 * gain * (voc - average) : 0.0;
    outn = en === 1'b1 ? 0.77 - 0.5 * gain * (voc - average) : 0.0;
  end

endmodule
