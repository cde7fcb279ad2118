* Readout small-signal response, detector open-circuit voltage to output
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0
vstim stim 0 dc 0 ac 1

.control
save all
op
let idet_ua = i(v.xdetector.vsense) * 1e6
let idet_ratio = v(ratio)
let isupply_ma = -i(vdd) * 1e3
let output_level = (v(outp) + v(outn)) / 2
echo "detector current $&idet_ua uA, supply current $&isupply_ma mA"

let biased = isupply_ma gt isupply_min * 1e3
set biased = "$&biased"
set ratio = "$&idet_ratio"
set level = "$&output_level"

ac dec 40 1meg 20g
let response = db((v(outp) - v(outn)) / v(voc))
let loading = db(v(det) / v(voc))
meas ac gain_at_100m find response at=100e6
meas ac loading_db find loading at=100e6
echo "loading factor at 100 MHz $&loading_db dB"

* First fall below the -3 dB level above 100 MHz, so that an in-band dip counts
let cutoff = gain_at_100m - 3
meas ac f3db when response=cutoff fall=1 from=100e6
meas ac peak max response from=100e6 to=20e9
let peaking = peak - gain_at_100m

* Response for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt response

if $biased
  echo "gain_db = $&gain_at_100m"
  let bw_ghz = f3db / 1e9
  echo "bw_ghz = $&bw_ghz"
  echo "peaking_db = $&peaking"
  echo "idet_ratio = $ratio"
  echo "output_level_v = $level"
else
  echo "no figures: the supply current is below half its design value"
end
.endc
.end
