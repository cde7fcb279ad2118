ft doubler with the detector current source, loaded by the first gain stage
.param iscale=1

vdd vdd 0 {vdd}

* detector, Rch noiseless
vdet src 0 dc 0 ac 1
rch src det 300 noisy=0

* bias_gen outputs
iftd vdd ibf {50u*iscale}
idet ibd 0 {3.07u*iscale}
vcm vcm 0 {vdd-0.3}
ven en 0 {vdd}

* vb replica of the doubler gate level, as bias_gen builds it
* Two doubler fingers at the doubler's current density over 0.3 V, so the tails track the corner.
ivb vdd vb {100u*iscale}
XMR vb vb vrs 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vrs vrs 0 0.3

x1 vdd 0 en ibd det gate vbq det_bias
* zero-volt probe for the input capacitance
vin gate gin 0
x2 vdd 0 ibf gin vb vbq vcm vcm outp outn ftd_stage

* first gain stage
ig1 vdd ibg {50u*iscale}
x3 vdd 0 ibg outp outn next_p next_n gain_stage

.control
save all @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]

* operating point
op
let isupply_ma = -i(vdd)*1e3
let idet_ua = i(vdet)*1e6
let idet_sink_ua = @idet[dc]*1e6
let vtail_a = v(x2.sa)
let vtail_b = v(x2.sb)
let vdoubler_n = v(x2.dn)
let vdoubler_p = v(x2.dp)
let vg23 = v(x2.g23)
let vcascode_n = v(x2.cn)
let vcascode_p = v(x2.cp)
let vcas_dc = v(x2.vcas)
let vbq_dc = v(vbq)
let vb_dc = v(vb)
let vout_p = v(outp)
let vout_n = v(outn)
let m1_gm_ms = @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let m1_gds_ms = @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]*1e3
let m1_vds = @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let m1_vov = @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let m1_vdsat = @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m2_gm_ms = @m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let m2_gds_ms = @m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]*1e3
let m2_vds = @m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]
let m2_vov = @m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vth]
let m2_vdsat = @m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m3_gm_ms = @m.x2.xm3.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let m3_gds_ms = @m.x2.xm3.msky130_fd_pr__nfet_01v8_lvt[gds]*1e3
let m3_vds = @m.x2.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]
let m3_vov = @m.x2.xm3.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.x2.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
let m3_vdsat = @m.x2.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m4_gm_ms = @m.x2.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let m4_gds_ms = @m.x2.xm4.msky130_fd_pr__nfet_01v8_lvt[gds]*1e3
let m4_vds = @m.x2.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]
let m4_vov = @m.x2.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs]-@m.x2.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let m4_vdsat = @m.x2.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mcn_gm_ms = @m.x2.xmcn.msky130_fd_pr__nfet_01v8[gm]*1e3
let mcn_vds = @m.x2.xmcn.msky130_fd_pr__nfet_01v8[vds]
let mcn_vdsat = @m.x2.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
print isupply_ma idet_ua
print vb_dc vbq_dc vcas_dc vg23 vcascode_n vcascode_p vtail_a vtail_b vdoubler_n vdoubler_p vout_p vout_n
print m1_gm_ms m1_gds_ms m1_vds m1_vov m1_vdsat
print m2_gm_ms m2_gds_ms m2_vds m2_vov m2_vdsat
print m3_gm_ms m3_gds_ms m3_vds m3_vov m3_vdsat
print m4_gm_ms m4_gds_ms m4_vds m4_vov m4_vdsat
print mcn_gm_ms mcn_vds mcn_vdsat

* A dead or starved doubler prints no small-signal figure
let biased = (isupply_ma gt 8) & (vtail_a gt 0.1) & (vtail_b gt 0.1) & (abs(idet_ua/idet_sink_ua - 1) lt 0.1)
if biased

  * gain, bandwidth, input capacitance
  ac dec 40 1e6 20e9
  let gain = db(v(outp)-v(outn))
  let network = db(v(gate))
  let core = db(v(x2.dp)-v(x2.dn))-db(v(gate))
  let couple = db(v(outp)-v(outn))-db(v(x2.dp)-v(x2.dn))
  let cin = imag(i(vin)/v(gate))/(2*pi*frequency)*1e15
  let gain_db = -99
  let bw_ghz = 0
  meas ac gain_db find gain at=1e8
  meas ac input_db find network at=1e8
  meas ac doubler_db find core at=1e8
  meas ac coupling_db find couple at=1e8
  meas ac cin_ff find cin at=1e8
  meas ac bw_hz when gain=gain_db-3 fall=last
  meas ac input_hz when network=input_db-3 fall=last
  meas ac doubler_hz when core=doubler_db-3 fall=last
  let bw_ghz = bw_hz/1e9
  let input_ghz = input_hz/1e9
  let doubler_ghz = doubler_hz/1e9
  print gain_db input_db doubler_db coupling_db bw_ghz input_ghz doubler_ghz cin_ff

  * quiet bias node
  noise v(vbq) vdet lin 1 1e8 1e8
  let vbq_nv = onoise_spectrum*1e9
  print vbq_nv

  * input-referred noise and its main contributors, in nV^2/Hz at the detector
  noise v(outp,outn) vdet lin 1 1e8 1e8 1
  let vn_nv = inoise_spectrum*1e9
  let k = (inoise_spectrum/onoise_spectrum*1e9)^2
  let m1 = k*onoise.m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt^2
  let m2 = k*onoise.m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt^2
  let m3 = k*onoise.m.x2.xm3.msky130_fd_pr__nfet_01v8_lvt^2
  let m4 = k*onoise.m.x2.xm4.msky130_fd_pr__nfet_01v8_lvt^2
  let n_m1_to_m4 = m1+m2+m3+m4
  let n_flicker = k*(onoise.m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf^2+onoise.m.x2.xm2.msky130_fd_pr__nfet_01v8_lvt.1overf^2+onoise.m.x2.xm3.msky130_fd_pr__nfet_01v8_lvt.1overf^2+onoise.m.x2.xm4.msky130_fd_pr__nfet_01v8_lvt.1overf^2)
  let n_gate_10k = k*(onoise_r.x1.xrg.rbody^2+onoise_r.x1.xrg.rhead^2)
  let n_loads = k*(onoise_r.x2.xrln.rsky130_fd_pr__res_generic_po^2+onoise_r.x2.xrlp.rsky130_fd_pr__res_generic_po^2)
  let n_coupling_50k = k*(onoise_r.x2.xrp.rbody^2+onoise_r.x2.xrp.rhead^2+onoise_r.x2.xrn.rbody^2+onoise_r.x2.xrn.rhead^2)
  let n_tails = k*(onoise.m.x2.xmb.msky130_fd_pr__nfet_01v8^2+onoise.m.x2.xmta.msky130_fd_pr__nfet_01v8^2+onoise.m.x2.xmtb.msky130_fd_pr__nfet_01v8^2+onoise_r.x2.xrt.rbody^2+onoise_r.x2.xrt.rhead^2+onoise.m.x2.xct.msky130_fd_pr__nfet_01v8^2)
  let n_cascodes = k*(onoise.m.x2.xmcn.msky130_fd_pr__nfet_01v8^2+onoise.m.x2.xmcp.msky130_fd_pr__nfet_01v8^2+onoise_r.x2.xrc.rbody^2+onoise_r.x2.xrc.rhead^2+onoise.m.x2.xcc.msky130_fd_pr__nfet_01v8^2)
  let n_g23_50k = k*(onoise_r.x2.xrg23.rbody^2+onoise_r.x2.xrg23.rhead^2)
  let n_vbq = k*(onoise_r.x2.xrb.rbody^2+onoise_r.x2.xrb.rhead^2+onoise.m.x2.xcb.msky130_fd_pr__nfet_01v8^2+onoise.m.xmr.msky130_fd_pr__nfet_01v8_lvt^2)
  let n_current_source = k*(onoise.m.x1.xms.msky130_fd_pr__pfet_01v8^2+onoise.m.x1.xmc.msky130_fd_pr__pfet_01v8^2+onoise.m.x1.xmd.msky130_fd_pr__pfet_01v8^2+onoise.m.x1.xcf.msky130_fd_pr__pfet_01v8^2+onoise_r.x1.xrf.rbody^2+onoise_r.x1.xrf.rhead^2)
  let n_rest = vn_nv^2-n_m1_to_m4-n_gate_10k-n_tails-n_loads-n_coupling_50k-n_current_source-n_vbq-n_g23_50k-n_cascodes
  print vn_nv
  print n_m1_to_m4 n_flicker n_gate_10k n_tails n_cascodes n_loads n_coupling_50k n_current_source n_vbq n_g23_50k n_rest
else
  echo "biased = 0"
end
.endc
.end
