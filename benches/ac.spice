* Readout small-signal response, detector open-circuit voltage to output
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vstim stim 0 dc 0 ac 1

.control
save all
op
let idet_ua = i(v.xdetector.vsense) * 1e6
let idet_ratio = v(ratio)
let isupply_ma = -i(vdd) * 1e3
echo "detector current $&idet_ua uA, supply current $&isupply_ma mA"

* Operating point of every signal device
foreach model xftd.xm1.msky130_fd_pr__nfet_01v8_lvt xftd.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xftd.xm3.msky130_fd_pr__nfet_01v8_lvt xftd.xm4.msky130_fd_pr__nfet_01v8_lvt
+ xftd.xmcn.msky130_fd_pr__nfet_01v8 xftd.xmcp.msky130_fd_pr__nfet_01v8
+ xg1.xm1.msky130_fd_pr__nfet_01v8 xg1.xm2.msky130_fd_pr__nfet_01v8 xg2.xm1.msky130_fd_pr__nfet_01v8
+ xg2.xm2.msky130_fd_pr__nfet_01v8 xg3.xm1.msky130_fd_pr__nfet_01v8 xg3.xm2.msky130_fd_pr__nfet_01v8
+ xsf.xm1.msky130_fd_pr__nfet_01v8 xsf.xm2.msky130_fd_pr__nfet_01v8
  set probe = @m.xdut.{$model}[gm]
  let op_gm = $probe * 1e3
  set probe = @m.xdut.{$model}[gds]
  let op_gds = $probe * 1e3
  set probe = @m.xdut.{$model}[vds]
  let op_vds = $probe
  set probe = @m.xdut.{$model}[vgs]
  set limit = @m.xdut.{$model}[vth]
  let op_vov = $probe - $limit
  set probe = @m.xdut.{$model}[vdsat]
  let op_margin = op_vds - $probe
  set probe = @m.xdut.{$model}[id]
  let op_id = $probe * 1e3
  echo "op $model: id $&op_id mA, gm $&op_gm mS, gds $&op_gds mS, vds $&op_vds V, vov $&op_vov V, vds-vdsat $&op_margin V"
end
foreach device xdet.xms xdet.xmc
  set model = m.xdut.{$device}.msky130_fd_pr__pfet_01v8
  set probe = @{$model}[gm]
  let op_gm = $probe * 1e6
  set probe = @{$model}[vds]
  let op_vds = $probe
  set probe = @{$model}[vgs]
  set limit = @{$model}[vth]
  let op_vov = $probe - $limit
  set probe = @{$model}[id]
  let op_id = $probe * 1e6
  echo "op $device: id $&op_id uA, gm $&op_gm uS, vds $&op_vds V, vov $&op_vov V"
end
let biased = isupply_ma gt isupply_min * 1e3
set biased = "$&biased"
set ratio = "$&idet_ratio"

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

if $biased
  echo "gain_db = $&gain_at_100m"
  let bw_schematic_ghz = f3db / 1e9
  echo "bw_schematic_ghz = $&bw_schematic_ghz"
  echo "peaking_db = $&peaking"
  echo "idet_ratio = $ratio"
else
  echo "no figures: the supply current is below half its design value"
end
.endc
.end
