tb_gain_stage: three gain stages and the output buffer

vdd vdd 0 {vdd}

* Bias currents
ib1 vdd ib1 dc 50u
ib2 vdd ib2 dc 50u
ib3 vdd ib3 dc 50u
ib4 vdd ib4 dc 50u

* Differential source, 100 ohm a side
vcm cm 0 {vdd-0.3}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp 100
rsn sn inn 100

* Chain under test
x1 vdd 0 ib1 inp inn o1p o1n gain_stage
x2 vdd 0 ib2 o1p o1n o2p o2n gain_stage
x3 vdd 0 ib3 o2p o2n o3p o3n gain_stage
x4 vdd 0 ib4 o3p o3n outp outn sf_buffer
clp outp 0 200f
cln outn 0 200f

.control
save v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(outp) v(outn) v(x1.tail) v(x2.tail) v(x3.tail) v(ib1) v(ib4) i(vdd)
op

* The design draws 10.6 mA, so a chain below half of it is taken as unbiased and prints no figure.
let idd = -i(vdd)
if idd < 5.35e-3
  echo "unbiased chain, supply current $&idd A"
else
  let idd_ma = idd*1e3
  echo "idd_ma = $&idd_ma"

  * Levels
  let tail1_v = v(x1.tail)
  let tail2_v = v(x2.tail)
  let tail3_v = v(x3.tail)
  let out1_v = (v(o1p)+v(o1n))/2
  let out2_v = (v(o2p)+v(o2n))/2
  let out3_v = (v(o3p)+v(o3n))/2
  let buffer_out_v = (v(outp)+v(outn))/2
  echo "tail1_v = $&tail1_v"
  echo "tail2_v = $&tail2_v"
  echo "tail3_v = $&tail3_v"
  echo "out1_v = $&out1_v"
  echo "out2_v = $&out2_v"
  echo "out3_v = $&out3_v"
  echo "buffer_out_v = $&buffer_out_v"
  let stage_ibias_v = v(ib1)
  let buffer_ibias_v = v(ib4)
  echo "stage_ibias_v = $&stage_ibias_v"
  echo "buffer_ibias_v = $&buffer_ibias_v"

  * Tail and sink headroom above vdsat
  foreach stage 1 2 3
    let tail_margin_mv = (@m.x{$stage}.xm4.msky130_fd_pr__nfet_01v8[vds]-@m.x{$stage}.xm4.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    echo "tail{$stage}_margin_mv = $&tail_margin_mv"
  end
  let sink_margin_mv = (@m.x4.xm4.msky130_fd_pr__nfet_01v8[vds]-@m.x4.xm4.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "sink_margin_mv = $&sink_margin_mv"

  * Pair operating points
  foreach stage 1 2 3
    foreach device 1 2
      let gm_ms = @m.x{$stage}.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
      let gds_ms = @m.x{$stage}.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[gds]*1e3
      let vds = @m.x{$stage}.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]
      let vov = @m.x{$stage}.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.x{$stage}.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[vth]
      let vstar = 2*@m.x{$stage}.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[id]/@m.x{$stage}.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[gm]
      echo "x{$stage}_m{$device}_gm_ms = $&gm_ms"
      echo "x{$stage}_m{$device}_gds_ms = $&gds_ms"
      echo "x{$stage}_m{$device}_vds = $&vds"
      echo "x{$stage}_m{$device}_vov = $&vov"
      echo "x{$stage}_m{$device}_vstar = $&vstar"
    end
  end

  * Small signal
  ac dec 40 1e6 30e9
  let vin = v(inp)-v(inn)
  let a1 = mag((v(o1p)-v(o1n))/vin)
  let a2 = mag((v(o2p)-v(o2n))/(v(o1p)-v(o1n)))
  let a3 = mag((v(o3p)-v(o3n))/(v(o2p)-v(o2n)))
  let a_chain = mag((v(o3p)-v(o3n))/vin)
  let a_buffer = mag((v(outp)-v(outn))/(v(o3p)-v(o3n)))
  let a_total = mag((v(outp)-v(outn))/vin)

  * A measure that fails leaves these zeros, which fail every row.
  let stage1_gain = 0
  let stage2_gain = 0
  let stage3_gain = 0
  let chain_gain = 0
  let buffer_gain = 0
  let total_gain = 0
  let bw_hz = 0
  meas ac stage1_gain find a1 at=100e6
  meas ac stage2_gain find a2 at=100e6
  meas ac stage3_gain find a3 at=100e6
  meas ac chain_gain find a_chain at=100e6
  meas ac buffer_gain find a_buffer at=100e6
  meas ac total_gain find a_total at=100e6
  let corner_gain = total_gain/sqrt(2)
  meas ac bw_hz when a_total=$&corner_gain fall=1
  let peak_gain = vecmax(a_total)

  * Stage poles, each stage loaded by the next
  let stage1_bw_hz = 0
  let stage2_bw_hz = 0
  let stage3_bw_hz = 0
  let buffer_bw_hz = 0
  let corner_gain = stage1_gain/sqrt(2)
  meas ac stage1_bw_hz when a1=$&corner_gain fall=1
  let corner_gain = stage2_gain/sqrt(2)
  meas ac stage2_bw_hz when a2=$&corner_gain fall=1
  let corner_gain = stage3_gain/sqrt(2)
  meas ac stage3_bw_hz when a3=$&corner_gain fall=1
  let corner_gain = buffer_gain/sqrt(2)
  meas ac buffer_bw_hz when a_buffer=$&corner_gain fall=1

  let chain_gain_db = 20*log10(chain_gain)
  let total_gain_db = 20*log10(total_gain)
  let bw_ghz = bw_hz/1e9
  let peaking_db = 20*log10(peak_gain/total_gain)
  echo "chain_gain_db = $&chain_gain_db"
  echo "total_gain_db = $&total_gain_db"
  echo "bw_ghz = $&bw_ghz"
  echo "peaking_db = $&peaking_db"
end
.endc

.end
