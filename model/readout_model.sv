// Real-number model of the detector and readout chain, stepped every 10 ps
//
// The bench detector turns the incident amplitude into an open-circuit voltage through its
// softplus channel, loaded by the readout's input impedance, and the drain current that the
// readout delivers adds its Id*Rch step at det. The signal then passes the input coupling,
// one gain and one pole per block, the interstage coupling and a tanh limit at the output.
// The parameter file comes from block runs at one corner (scripts/model_bench.py).
//
// Icarus 13 takes the real ports as written. It cannot pass a string parameter on from another
// parameter, so an instance gives PARAMS as a literal or through a macro.
`timescale 1ps / 1ps

module readout_model #(parameter string PARAMS = "readout_model.params", parameter int SEED = 1)
  (input real incident, input logic en, input logic en_idet, output real outp, output real outn);

  localparam real STEP = 10e-12;
  localparam real PI = 3.141592653589793;
  localparam int COUNT = 28;
  string NAMES [COUNT] = '{
    "det_vth", "det_nvt", "det_vg", "det_vg0", "det_rch0", "det_isat0", "det_ratio_tau",
    "zin_re", "zin_im", "idet", "idet_tau",
    "in_gain", "in_hp_hz", "ftd_gain", "ftd_pole_hz", "stage_hp_hz",
    "g1_gain", "g1_pole_hz", "g2_gain", "g2_pole_hz", "g3_gain", "g3_pole_hz",
    "sf_gain", "sf_pole_hz", "noise_density", "out_limit", "out_cm", "bias_tau"};
  real values [COUNT];

  // parameter file reader
  function automatic bit blank(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && blank(text[first])) first++;
    while (last >= first && blank(text[last])) last--;
    if (first > last) return "";
    return text.substr(first, last);
  endfunction

  function automatic int find(string text, byte mark);
    for (int index = 0; index < text.len(); index++)
      if (text[index] == mark) return index;
    return -1;
  endfunction

  function automatic int index_of(string name);
    for (int index = 0; index < COUNT; index++)
      if (NAMES[index] == name) return index;
    return -1;
  endfunction

  function automatic real param(string name);
    return values[index_of(name)];
  endfunction

  task automatic read_params();
    int handle, number, split, index, count;
    bit seen [COUNT];
    string line, name, text, rest;
    real number_value;

    handle = $fopen(PARAMS, "r");
    if (handle == 0) $fatal(1, "readout_model: cannot open the parameter file %s", PARAMS);
    number = 0;
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      number++;
      split = find(line, "#");
      if (split == 0) line = "";
      else if (split > 0) line = line.substr(0, split - 1);
      line = trim(line);
      if (line.len() == 0) continue;

      split = find(line, "=");
      if (split <= 0 || split == line.len() - 1)
        $fatal(1, "readout_model: %s:%0d: not 'name = value': %s", PARAMS, number, line);
      name = trim(line.substr(0, split - 1));
      text = trim(line.substr(split + 1, line.len() - 1));
      rest = "";
      count = $sscanf(text, "%f%s", number_value, rest);
      if (count != 1 || find(name, " ") >= 0 || find(name, "\t") >= 0)
        $fatal(1, "readout_model: %s:%0d: not 'name = value': %s", PARAMS, number, line);

      index = index_of(name);
      if (index < 0) $fatal(1, "readout_model: %s:%0d: unknown name %s", PARAMS, number, name);
      values[index] = number_value;
      seen[index] = 1;
    end
    $fclose(handle);

    for (index = 0; index < COUNT; index++)
      if (!seen[index]) $fatal(1, "readout_model: %s: no value for %s", PARAMS, NAMES[index]);
  endtask

  // detector, as benches/detector.spice
  function automatic real vov(real vg);
    return param("det_nvt") * $ln(1.0 + $exp((vg - param("det_vth")) / param("det_nvt")));
  endfunction

  function automatic real slope(real vg);
    return 1.0 / (1.0 + $exp((param("det_vth") - vg) / param("det_nvt")));
  endfunction

  // step factor of a first-order lag
  function automatic real rate(real hertz);
    return 1.0 - $exp(-2.0 * PI * hertz * STEP);
  endfunction

  real responsivity, isat, rch, loading, noise_rms, idet;
  real in_gain, ftd_gain, g1_gain, g2_gain, g3_gain, sf_gain, out_limit, out_cm;
  real idet_rate, ratio_rate, bias_rate, in_rate, stage_rate;
  real ftd_rate, g1_rate, g2_rate, g3_rate, sf_rate;
  int seed;

  initial begin
    read_params();
    seed = SEED;

    responsivity = slope(param("det_vg")) / vov(param("det_vg"));
    isat = param("det_isat0") * (vov(param("det_vg")) / vov(param("det_vg0"))) ** 2;
    rch = param("det_rch0") * vov(param("det_vg0")) / vov(param("det_vg"));
    loading = $sqrt(param("zin_re") ** 2 + param("zin_im") ** 2)
              / $sqrt((param("zin_re") + rch) ** 2 + param("zin_im") ** 2);

    idet = param("idet");
    in_gain = param("in_gain");
    ftd_gain = param("ftd_gain");
    g1_gain = param("g1_gain");
    g2_gain = param("g2_gain");
    g3_gain = param("g3_gain");
    sf_gain = param("sf_gain");
    out_limit = param("out_limit");
    out_cm = param("out_cm");

    // one-sided density over the 50 GHz Nyquist band of the step
    noise_rms = param("noise_density") * $sqrt(0.5 / STEP);

    idet_rate = 1.0 - $exp(-STEP / param("idet_tau"));
    ratio_rate = 1.0 - $exp(-STEP / param("det_ratio_tau"));
    bias_rate = 1.0 - $exp(-STEP / param("bias_tau"));
    in_rate = rate(param("in_hp_hz"));
    stage_rate = rate(param("stage_hp_hz"));
    ftd_rate = rate(param("ftd_pole_hz"));
    g1_rate = rate(param("g1_pole_hz"));
    g2_rate = rate(param("g2_pole_hz"));
    g3_rate = rate(param("g3_pole_hz"));
    sf_rate = rate(param("sf_pole_hz"));
  end

  // state
  real bias = 0.0;
  real idrain = 0.0;
  real ratio = 0.0;
  real voc = 0.0;
  real det = 0.0;
  real in_low = 0.0;
  real gate = 0.0;
  real ftd = 0.0;
  real stage_low = 0.0;
  real a1 = 0.0;
  real a2 = 0.0;
  real a3 = 0.0;
  real a4 = 0.0;
  real buffer = 0.0;
  real vdiff = 0.0;

  real target;

  initial begin
    outp = 0.0;
    outn = 0.0;
  end

  // one step every 10 ps, after the parameter file has been read at time 0
  always #10 begin
    // bias start-up
    if (en === 1'b1) bias += (1.0 - bias) * bias_rate;
    else bias = 0.0;

    // detector current and the bench detector's 20 ns ratio filter
    target = (en === 1'b1 && en_idet === 1'b1) ? idet * bias : 0.0;
    idrain += (target - idrain) * idet_rate;
    ratio += (idrain / isat - ratio) * ratio_rate;

    voc = incident * responsivity / (1.0 - (ratio < 0.0 ? 0.0 : ratio > 0.9 ? 0.9 : ratio));
    if (noise_rms > 0.0) voc += noise_rms * $dist_normal(seed, 0, 1000000) * 1e-6;
    det = voc * loading + idrain * rch;

    // input coupling, 1.5 pF against the gate network
    in_low += (det - in_low) * in_rate;
    gate = in_gain * (det - in_low);

    // ft doubler and its output coupling, 1 pF against 50 kohm
    ftd += (ftd_gain * gate - ftd) * ftd_rate;
    stage_low += (ftd - stage_low) * stage_rate;
    a1 = ftd - stage_low;

    // gain stages and buffer
    a2 += (g1_gain * a1 - a2) * g1_rate;
    a3 += (g2_gain * a2 - a3) * g2_rate;
    a4 += (g3_gain * a3 - a4) * g3_rate;
    buffer += (sf_gain * a4 - buffer) * sf_rate;

    // soft limit
    vdiff = bias * out_limit * $tanh(buffer / out_limit);
    outp = bias * out_cm + 0.5 * vdiff;
    outn = bias * out_cm - 0.5 * vdiff;
  end
endmodule
