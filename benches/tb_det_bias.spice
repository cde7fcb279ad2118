detector current source, enable step and off leakage
vdd vdd 0 {vdd}

* detector stand-in, Rch noiseless
vdet src 0 0
rch src det 300 noisy=0

* bias_gen outputs
idet ibd 0 3.1u
iftd vdd ibf 50u
vcm vcm 0 {vdd-0.3}

* vb replica of the doubler gate level, as bias_gen builds it
ivb vdd vb 100u
XMR vb vb vrs 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vrs vrs 0 0.3

* enable, low at the operating point, 100 ps edges
ven en 0 pulse(0 {vdd} 50n 100p 100p 400n 1u)

x1 vdd 0 en ibd det gate vbq det_bias
x2 vdd 0 ibf gate vb vbq vcm vcm outp outn ftd_stage

* first gain stage
ig1 vdd ibg 50u
x3 vdd 0 ibg outp outn next_p next_n gain_stage

.control
save vdet#branch en det gate ibd x1.bias x1.mid @m.x1.xmc.msky130_fd_pr__pfet_01v8[id]

* off state
op
let idet_off_na = i(vdet)*1e9
let vibias = v(ibd)
let vbias_gate = v(x1.bias)
print idet_off_na vibias vbias_gate

* on step at 50 ns
tran 20p 450n 0 50p
let idet = i(vdet)
meas tran idet_final avg idet from=400n to=450n
let idet_on_ua = idet_final*1e6
let source = @m.x1.xmc.msky130_fd_pr__pfet_01v8[id]
meas tran source_final avg source from=400n to=450n
print idet_on_ua

* Settling is printed only for a source within 10% of its reference
let idet_sink_ua = @idet[dc]*1e6
if abs(idet_on_ua/idet_sink_ua - 1) lt 0.1
  let error = abs(idet/idet_final - 1)
  let error_source = abs(source/source_final - 1)
  meas tran t_band when error=0.01 cross=last
  meas tran t_band_source when error_source=0.01 cross=last
  let settle_ns = (t_band - 50n)*1e9
  let settle_source_ns = (t_band_source - 50n)*1e9
  print settle_ns settle_source_ns
else
  echo "settle_ns = none"
end
.endc
.end
