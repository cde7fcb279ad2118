ft doubler alone, fed from the detector through det_bias, biased by bias_gen and loaded by the first gain stage
vdd vdd 0 {vdd}

* detector, Rch noiseless
vdet src 0 dc 0 ac 1
rch src det 300 noisy=0

* bias block, enabled from the supply
xbias vdd 0 vdd ib_det ib_ftd ib_g1 ib_g2 ib_g3 ib_sf ib_ol vb vcm bias_gen

* later stages' mirror diodes, 50 uA each
XLG2 ib_g2 ib_g2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLG3 ib_g3 ib_g3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSF ib_sf ib_sf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector current source, 1.5 pF coupling and 10 kohm gate bias
xdet vdd 0 vdd ib_det det gate vbq det_bias
* zero-volt probe for the input current
vin gate in 0

* stage under test and its load
x1 vdd 0 ib_ftd in vb vbq vcm vcm outp outn ftd_stage
x2 vdd 0 ib_g1 outp outn next_p next_n gain_stage

.control
save v(src) v(in) v(outp) v(outn) v(x1.sa) v(x1.sb) v(x1.dp) v(x1.dn) i(vin) i(vdd)

op
let supply_ma = -i(vdd) * 1e3
let tail_a = v(x1.sa)
let tail_b = v(x1.sb)
let load_n = v(x1.dn)
let load_p = v(x1.dp)
echo "supply $&supply_ma mA, tails $&tail_a and $&tail_b V, loads $&load_n and $&load_p V"

* The blocks draw about 14 mA, so below half of that, or with a tail at its rail,
* the circuit is taken as unbiased and prints nothing.
let biased = (supply_ma gt 7) & (tail_a gt 0.1) & (tail_b gt 0.1)
set biased = "$&biased"

if $biased
  ac dec 40 1e6 20e9
  let cin = imag(i(vin) / v(in)) / (2 * pi * frequency) * 1e15
  let gain = db(v(outp) - v(outn))
  let doubler = db((v(outp) - v(outn)) / v(in))

  * A measure that fails leaves these values, which fail the row.
  let cin_ff = 1e3
  let bw_hz = 0
  let doubler_hz = 0
  meas ac cin_ff find cin at=1e8
  meas ac gain_db find gain at=1e8
  meas ac doubler_db find doubler at=1e8
  let gain_3db = gain_db - 3
  let doubler_3db = doubler_db - 3
  meas ac bw_hz when gain=gain_3db fall=1 from=1e8
  meas ac doubler_hz when doubler=doubler_3db fall=1 from=1e8
  let bw_ghz = bw_hz / 1e9
  let doubler_ghz = doubler_hz / 1e9
  echo "bw_ghz = $&bw_ghz"
  echo "doubler_ghz = $&doubler_ghz"
else
  echo "no figures: the doubler is not biased"
end
.endc
.end
