* Readout input-referred noise at 100 MHz, referred to the detector open-circuit voltage
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0
vstim stim 0 dc 0 ac 1

.control
op
let idet_ua = i(v.xdetector.vsense) * 1e6
let isupply_ma = -i(vdd) * 1e3
echo "detector current $&idet_ua uA, supply current $&isupply_ma mA"
let biased = isupply_ma gt isupply_min * 1e3
set biased = "$&biased"

* Per-device output noise, for the post script
option noisedetail
noise v(outp, outn) vstim dec 1 100meg 100meg 1
print all > noise_detail.txt
let output_density = onoise_spectrum
set output_noise = "$&output_density"

ac lin 1 100meg 100meg
let gain_voc = mag((v(outp) - v(outn)) / v(voc))
let vn = $output_noise / gain_voc * 1e9
echo "gain from voc at 100 MHz $&gain_voc, output noise $output_noise V/rtHz"
echo "voc_gain $&gain_voc" >> noise_detail.txt

if $biased
  echo "vn_nv = $&vn"
else
  echo "no figures: the supply current is below half its design value"
end
.endc
.end
