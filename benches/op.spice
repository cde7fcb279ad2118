* Readout operating point of every signal device, with its margin above Vdsat
*
* Extraction renumbers devices, so this deck is run on the schematics
* (signoff sim ... op --schematic).
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0
vstim stim 0 0

.control
op
let idet_ua = i(v.xdetector.vsense) * 1e6
let isupply_ma = -i(vdd) * 1e3
echo "detector current $&idet_ua uA, supply current $&isupply_ma mA"
let worst = 1

* Signal devices
foreach model xftd.xm1.msky130_fd_pr__nfet_01v8_lvt xftd.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xftd.xm3.msky130_fd_pr__nfet_01v8_lvt xftd.xm4.msky130_fd_pr__nfet_01v8_lvt
+ xftd.xmcn.msky130_fd_pr__nfet_01v8 xftd.xmcp.msky130_fd_pr__nfet_01v8
+ xg1.xm1.msky130_fd_pr__nfet_01v8_lvt xg1.xm2.msky130_fd_pr__nfet_01v8_lvt xg2.xm1.msky130_fd_pr__nfet_01v8_lvt
+ xg2.xm2.msky130_fd_pr__nfet_01v8_lvt xg3.xm1.msky130_fd_pr__nfet_01v8_lvt xg3.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xsf.xm1.msky130_fd_pr__nfet_01v8_lvt xsf.xm2.msky130_fd_pr__nfet_01v8_lvt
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
  if op_margin lt worst
    let worst = op_margin
  end
end

* Doubler loads
let drop_n = v(vdd) - v(xdut.xftd.dn)
let drop_p = v(vdd) - v(xdut.xftd.dp)
echo "op xftd loads: drop $&drop_n V (dn), $&drop_p V (dp)"

* Detector current source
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

* Tails and sinks
foreach device xftd.xmta xftd.xmtb xg1.xm4 xg2.xm4 xg3.xm4 xsf.xm4 xsf.xm5 xbias.xmds
  set model = m.xdut.{$device}.msky130_fd_pr__nfet_01v8
  set probe = @{$model}[vds]
  let op_vds = $probe
  set probe = @{$model}[vdsat]
  let op_margin = (op_vds - $probe) * 1e3
  echo "op $device: vds $&op_vds V, $&op_margin mV above vdsat"
  if op_margin lt worst * 1e3
    let worst = op_margin / 1e3
  end
end

let least_margin_mv = worst * 1e3
echo "least_margin_mv = $&least_margin_mv"
.endc
.end
