tb_sf_buffer: output buffer behind the last gain stage

vdd vdd 0 {vdd}

* Bias currents
ib1 vdd ib1 dc 50u
ib2 vdd ib2 dc 50u

* Differential source, 100 ohm a side
.param amp=0.02
vcm cm 0 {vdd-0.3}
vsp sp cm dc 0 ac 0.5 sin(0 {amp/2} 200e6 0 0 0)
vsn sn cm dc 0 ac 0.5 180 sin(0 {amp/2} 200e6 0 0 180)
rsp sp inp 100
rsn sn inn 100

* Last gain stage and the buffer under test
x1 vdd 0 ib1 inp inn o3p o3n gain_stage
x2 vdd 0 ib2 o3p o3n outp outn sf_buffer
clp outp 0 200f
cln outn 0 200f

.control
save v(inp) v(inn) v(o3p) v(o3n) v(outp) v(outn) v(ib2) i(vdd)
op

* The two blocks draw 5.56 mA, so half of it or less is taken as unbiased and prints no figure.
let idd = -i(vdd)
if idd < 2.8e-3
  echo "unbiased buffer, supply current $&idd A"
else
  let idd_ma = idd*1e3
  let in_v = (v(o3p)+v(o3n))/2
  let out_v = (v(outp)+v(outn))/2
  let sinkp_v = v(outp)
  let sinkn_v = v(outn)
  echo "idd_ma = $&idd_ma"
  echo "in_v = $&in_v"
  echo "out_v = $&out_v"
  echo "sinkp_v = $&sinkp_v"
  echo "sinkn_v = $&sinkn_v"
  let ibias_v = v(ib2)
  echo "ibias_v = $&ibias_v"
  let sink_margin_mv = (@m.x2.xm4.msky130_fd_pr__nfet_01v8[vds]-@m.x2.xm4.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "sink_margin_mv = $&sink_margin_mv"
  foreach device 1 2
    let gm_ms = @m.x2.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
    let gmb_ms = @m.x2.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[gmbs]*1e3
    let vgs = @m.x2.xm{$device}.msky130_fd_pr__nfet_01v8_lvt[vgs]
    echo "m{$device}_gm_ms = $&gm_ms"
    echo "m{$device}_gmb_ms = $&gmb_ms"
    echo "m{$device}_vgs = $&vgs"
  end

  * Small signal
  ac dec 40 1e6 30e9
  let a_buffer = mag((v(outp)-v(outn))/(v(o3p)-v(o3n)))
  let a_pair = mag((v(outp)-v(outn))/(v(inp)-v(inn)))

  * A measure that fails leaves these values, which fail every row.
  let gain = 0
  let pair_gain = 0
  let bw_hz = 0
  let pair_bw_hz = 0
  meas ac gain find a_buffer at=100e6
  meas ac pair_gain find a_pair at=100e6
  let corner_gain = gain/sqrt(2)
  meas ac bw_hz when a_buffer=$&corner_gain fall=1
  let corner_gain = pair_gain/sqrt(2)
  meas ac pair_bw_hz when a_pair=$&corner_gain fall=1
  let bw_ghz = bw_hz/1e9
  let pair_bw_ghz = pair_bw_hz/1e9
  let peaking_db = 20*log10(vecmax(a_buffer)/gain)
  let pair_peaking_db = 20*log10(vecmax(a_pair)/pair_gain)
  echo "bw_ghz = $&bw_ghz"
  echo "pair_bw_ghz = $&pair_bw_ghz"
  echo "peaking_db = $&peaking_db"
  echo "pair_peaking_db = $&pair_peaking_db"

  * Compression at 200 MHz
  * Each step runs three periods and takes the fundamental from the last two by
  * correlation, in and out at the pins, so the source impedance drops out.
  * Results go to lists because every transient opens a new plot, and the gain is
  * listed as a ratio because compose reads a negative entry as a subtraction.
  set out_list = ( )
  set gain_list = ( )
  set low_list = ( )
  foreach amplitude 0.02 0.06 0.1 0.14 0.17 0.2 0.23 0.26 0.29 0.32 0.35 0.38 0.42 0.46 0.5 0.55 0.6 0.7
    alterparam amp = $amplitude
    reset
    tran 2p 15n 0 2p
    linearize v(inp) v(inn) v(outp) v(outn)
    let w = 2*pi*200e6
    let t = time[2500,7499]
    let vi = v(inp)[2500,7499]-v(inn)[2500,7499]
    let vo = v(outp)[2500,7499]-v(outn)[2500,7499]
    let in_cos = 2*mean(vi*cos(w*t))
    let in_sin = 2*mean(vi*sin(w*t))
    let out_cos = 2*mean(vo*cos(w*t))
    let out_sin = 2*mean(vo*sin(w*t))
    let in_pk = sqrt(in_cos^2+in_sin^2)
    let out_pk = sqrt(out_cos^2+out_sin^2)
    let step_gain = out_pk/in_pk
    let step_gain_db = 20*log10(step_gain)
    let low = vecmin(v(outp)[2500,7499])
    echo "step $amplitude in_pk $&in_pk out_pk $&out_pk gain_db $&step_gain_db low $&low"
    set out_list = ( $out_list $&out_pk )
    set gain_list = ( $gain_list $&step_gain )
    set low_list = ( $low_list $&low )
  end
  compose out_pks values $out_list
  compose step_gains values $gain_list
  let gains_db = 20*log10(step_gains)
  compose lows values $low_list

  * 1 dB point and the sink level at 550 mVppd, interpolated between steps
  let op1db_mvppd = 0
  let sink_low_v = 0
  let found = 0
  let found_low = 0
  set prev = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let drop = gains_db[0]-gains_db[$k]
    let drop_before = gains_db[0]-gains_db[$prev]
    if found = 0
      if drop >= 1
        let share = (1-drop_before)/(drop-drop_before)
        let op1db_mvppd = 2e3*(out_pks[$prev]+share*(out_pks[$k]-out_pks[$prev]))
        let found = 1
      end
    end
    if found_low = 0
      if out_pks[$k] >= 0.275
        let share = (0.275-out_pks[$prev])/(out_pks[$k]-out_pks[$prev])
        let sink_low_v = lows[$prev]+share*(lows[$k]-lows[$prev])
        let found_low = 1
      end
    end
    set prev = $k
  end
  echo "sink_low_v = $&sink_low_v"
  echo "op1db_mvppd = $&op1db_mvppd"
end
.endc

.end
