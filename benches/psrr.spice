* Readout supply rejection at 10 and 100 MHz, referred to the detector open-circuit voltage
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 dc {vdd} ac 0
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0
vstim stim 0 dc 0 ac 1

.control
op
let isupply_ma = -i(vdd) * 1e3
let biased = isupply_ma gt isupply_min * 1e3
set biased = "$&biased"

* Gain from the detector, then the output with the supply driven instead
ac dec 1 10meg 100meg
let gain = mag((v(outp) - v(outn)) / v(voc))
set signal = $curplot
alter vstim acmag = 0
alter vdd acmag = 1
ac dec 1 10meg 100meg
let supply = mag(v(outp) - v(outn))
let rejection = db({$signal}.gain / supply)
let psrr_10m = rejection[0]
let psrr_100m = rejection[1]
let psrr = vecmin(rejection)
echo "supply rejection referred to the detector: $&psrr_10m dB at 10 MHz, $&psrr_100m dB at 100 MHz"

if $biased
  echo "psrr_db = $&psrr"
else
  echo "no figures: the supply current is below half its design value"
end
.endc
.end
