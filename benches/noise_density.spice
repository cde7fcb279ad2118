* Readout input-referred noise density against frequency, for the datasheet plots
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0
vstim stim 0 dc 0 ac 1

.control
op
* The noise run leaves its integrated plot current, so the spectrum is one plot back
ac dec 10 1meg 10g
let gain_sweep = mag((v(outp) - v(outn)) / v(voc))
set sweep_plot = $curplot
noise v(outp, outn) vstim dec 10 1meg 10g
setplot previous
let vn_density = onoise_spectrum / {$sweep_plot}.gain_sweep * 1e9
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt vn_density
let density_points = length(vn_density)
echo "density_points = $&density_points"
.endc
.end
