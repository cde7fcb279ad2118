tb_bias_gen: bias_gen start-up, power-down and outputs into block-input stand-ins
.param tramp=10n
.param tstart=50n
.param tend={tstart+tramp}
.param ten={tend+4u}
.param idd_design=0.72m

* supply ramp and enable
vdd vdd 0 dc {vdd} pwl(0 0 {tstart} 0 {tend} {vdd})
* en is the supply minus this pulse, so en follows the ramp as the kit buffer's output would
ven vdd en dc 0 pulse(0 {vdd} {ten} 100p 100p 2u 6u)

xdut vdd 0 en ib_det ib_ftd ib_g1 ib_g2 ib_g3 ib_sf ib_ol vb vcm bias_gen

* block input diodes, 50 uA each
vmftd ib_ftd lftd 0
vmg1 ib_g1 lg1 0
vmg2 ib_g2 lg2 0
vmg3 ib_g3 lg3 0
vmsf ib_sf lsf 0
XLFTD lftd lftd 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XLG1 lg1 lg1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLG2 lg2 lg2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLG3 lg3 lg3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLSF lsf lsf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* det_bias PMOS diode
vmdet ldet ib_det 0
XLDET ldet ldet vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* vb filter of the doubler, 7.4 kohm into 33 pF of NMOS
XLRB vb vbq 0 sky130_fd_pr__res_high_po w=1 l=22.6
XLCB 0 vbq 0 0 sky130_fd_pr__nfet_01v8 w=20 l=5 m=40 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vcm coupling resistors, ending on gain-stage gates
XLRP vcm cp 0 sky130_fd_pr__res_high_po w=1 l=155
XLRN vcm cn 0 sky130_fd_pr__res_high_po w=1 l=155
XLCP 0 cp 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XLCN 0 cn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

.csparam tend={tend}
.csparam ten={ten}
.csparam ihalf={idd_design/2}
.csparam vdd_low={0.95*vdd}
.csparam vdd_high={1.05*vdd}
* Gear, because trapezoidal ringing on the supply is several microamps and hides the off current
.options method=gear
.tran 2n {ten+12u} 0 10n

.control
save vdd#branch vmftd#branch vmg1#branch vmg2#branch vmg3#branch vmsf#branch vmdet#branch vb vcm
run
* a 2 ns grid, so that plain means are time averages
linearize
let idd = -vdd#branch

* settling after the ramp and after each en rise
let t0 = vector(3)
let t0[0] = tend
let t0[1] = ten + 2u
let t0[2] = ten + 8u
let tw = 4u - 1n
let final = vector(3)
foreach k 0 1 2
  let tail = (time ge t0[$k] + tw - 0.3u) * (time le t0[$k] + tw)
  let ifin = mean(idd * tail) / mean(tail)
  let final[$k] = ifin
  let inw = (time ge t0[$k]) * (time le t0[$k] + tw)
  let bad = abs(idd - ifin) gt 0.02 * ifin
  let settle = (vecmax(bad * inw * time) - t0[$k]) * 1e6
  if settle < 0
    let settle = 0
  end
  if ifin > ihalf
    if $k = 0
      echo "settle_ramp_us = $&settle"
    end
    if $k = 1
      echo "settle_en1_us = $&settle"
    end
    if $k = 2
      echo "settle_en2_us = $&settle"
    end
  else
    echo "window $k ends at $&ifin A of supply current, below half the design value"
  end
end

* powered down, end of the first en-low interval
* A dead bias is also quiet here, so these print only if it ran before en fell.
let off = (time ge ten + 1.7u) * (time le ten + 1.95u)
if final[0] > ihalf
  let idd_off_ua = mean(idd * off) / mean(off) * 1e6
  let ib_ftd_off_na = mean(vmftd#branch * off) / mean(off) * 1e9
  let ib_det_off_na = mean(vmdet#branch * off) / mean(off) * 1e9
  let vb_off = mean(vb * off) / mean(off)
  let vcm_off = mean(vcm * off) / mean(off)
  echo "idd_off_ua = $&idd_off_ua"
  echo "ib_ftd_off_na = $&ib_ftd_off_na"
  echo "ib_det_off_na = $&ib_det_off_na"
  echo "vb_off = $&vb_off"
  echo "vcm_off = $&vcm_off"
end

* running, end of the run
let on = (time ge ten + 11.7u) * (time le ten + 11.95u)
let idd_ua = mean(idd * on) / mean(on) * 1e6
echo "idd_ua = $&idd_ua"
set running = 0
if idd_ua > ihalf * 1e6
  set running = 1
  let ib_ftd_ua = mean(vmftd#branch * on) / mean(on) * 1e6
  let ib_g1_ua = mean(vmg1#branch * on) / mean(on) * 1e6
  let ib_g2_ua = mean(vmg2#branch * on) / mean(on) * 1e6
  let ib_g3_ua = mean(vmg3#branch * on) / mean(on) * 1e6
  let ib_sf_ua = mean(vmsf#branch * on) / mean(on) * 1e6
  let ib_det_ua = mean(vmdet#branch * on) / mean(on) * 1e6
  let vb_run = mean(vb * on) / mean(on)
  let vcm_run = mean(vcm * on) / mean(on)
  echo "ib_ftd_ua = $&ib_ftd_ua"
  echo "ib_g1_ua = $&ib_g1_ua"
  echo "ib_g2_ua = $&ib_g2_ua"
  echo "ib_g3_ua = $&ib_g3_ua"
  echo "ib_sf_ua = $&ib_sf_ua"
  echo "ib_det_ua = $&ib_det_ua"
  echo "vb = $&vb_run"
  echo "vcm = $&vcm_run"
end

* loop gain of the beta multiplier at its operating point
* The operating point finds the running state even when the transient stayed at zero,
* so these print only after a transient that ran.
* XMN2's current change per change of its gate, over XMN1's diode conductance, through the PMOS mirror
op
let gm1 = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[gds]
let gm2 = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[gm]
let gs2 = gm2 + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[gmbs] + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8[gds]
let mirror = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8[gm] / @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[gm]
let rb = @r.xdut.xrb.rsky130_fd_pr__res_generic_po[resistance]
let loop_gain = mirror * gm2 / (1 + gs2 * rb) / gm1
let iop = -vdd#branch
if iop > ihalf and $running = 1
  echo "loop_gain = $&loop_gain"
end

* output current against supply, 5% either side
set iop = $&iop
set iref = $&@m.xdut.xmo1.msky130_fd_pr__pfet_01v8[id]
alter vdd dc = $&vdd_low
op
set ilow = $&@m.xdut.xmo1.msky130_fd_pr__pfet_01v8[id]
alter vdd dc = $&vdd_high
op
set ihigh = $&@m.xdut.xmo1.msky130_fd_pr__pfet_01v8[id]
let ib_line_pct = ($ihigh - $ilow) / $iref * 100
if $iop > ihalf and $running = 1
  echo "ib_line_pct = $&ib_line_pct"
end
.endc
.end
