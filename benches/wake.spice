* Readout wake-up under its control logic: supply ramp, open-drain bits, mode change, current-driven bits
.param vgdet=0.4
.include benches/operating.spice
.include cells/readout.spice
.include benches/detector.spice
.include benches/prbs7.spice

* Bursts of 254 lead-in and 127 counted bits, open-drain first and
* current-driven after the mode change. en rises on the clock edge at 0.61 us,
* so ready is due 256 clocks later at 5.73 us, before the first counted bit.
.param burst1=5486n burst2=5966n tmode=5.875u
.csparam burst1={burst1}
.csparam burst2={burst2}

vdd vdd 0 pwl(0 0 0.3u {vdd})

* Logic inputs
vrst rst_n 0 pwl(0 0 0.4u 0 0.4001u {vdd})
venable cfg_enable 0 pwl(0 0 0.605u 0 0.6051u {vdd})
vmode cfg_mode 0 pwl(0 0 {tmode} 0 {tmode + 100p} {vdd})

* Control logic co-simulated in Icarus
* The 50 MHz clock is an XSPICE oscillator, rising at 10 ns and every 20 ns after. A clock
* brought in through adc_bridge is seen twice at most edges, because ngspice repeats a rejected
* time step and Icarus cannot, so the co-simulated counters ran about 1.5 times fast.
vclock_rate clock_rate 0 1
.model clock_osc d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
aclock clock_rate d_clk clock_osc
.model logic_in adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ctrl.vvp"]
abridge_in [rst_n cfg_enable cfg_mode] [d_rst_n d_enable d_mode] logic_in
actrl [d_clk d_rst_n d_enable d_mode] [d_en d_en_idet d_ready d_acquire] ctrl
abridge_out [d_en d_en_idet d_ready d_acquire] [en_logic idet_logic ready acquire_logic] logic_out

* Enables through kit buffers, so no ideal source drives an analog block
xbuf_en en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_idet idet_logic 0 0 vdd vdd en_idet sky130_fd_sc_hd__buf_2
xbuf_acq acquire_logic 0 0 vdd vdd acquire sky130_fd_sc_hd__buf_2
cready ready 0 5f

xdetector det stim voc ratio detector vg={vgdet}
xdut vdd 0 en en_idet acquire det outp outn readout
cload_p outp 0 200f
cload_n outn 0 200f

* The incident amplitude follows the sensed current, so that the detector
* swings 2 mVpp in either mode
xburst1 pattern middle prbs7_burst start={burst1}
xburst2 middle 0 prbs7_burst start={burst2}
bstim stim 0 v = 2m * (1 - min(max(v(ratio), 0), 0.9)) / {det_resp(vgdet)} * v(pattern)

.control
save outp outn voc ready ratio en en_idet vdd i(vdd) i(v.xdetector.vsense)
let open_from = burst1 + 254n
let open_to = burst1 + 381n
let driven_from = burst2 + 254n
let driven_to = burst2 + 381n
let tstop = driven_to + 8n
* A 500 ps step limit gives the same figures as 100 ps on the schematics at a
* fifth of the time, which the extracted blocks need
tran 20p $&tstop 0 500p
let vout = v(outp) - v(outn)
let vready = v(ready)
* The open-drain current is averaged over the counted open-drain bits, where
* the gate's settling through the 1.5 pF is down to a small fraction of a nA
meas tran idet_open avg i(v.xdetector.vsense) from=$&open_from to=$&open_to
meas tran ratio_avg avg v(ratio) from=$&driven_from to=$&driven_to
meas tran isupply avg i(vdd) from=$&burst1 to=$&driven_to
let idet_open_na = idet_open * 1e9
let isupply_ma = -isupply * 1e3
let ready_seen = vecmax(v(ready)) gt 0.9
echo "detector current $&idet_open_na nA open-drain, id/isat $&ratio_avg current-driven, supply $&isupply_ma mA"
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt vout voc vready
let burst1_ns = burst1 * 1e9
let burst2_ns = burst2 * 1e9
echo "window $&burst1_ns 254 127" > wake_windows.txt
echo "window $&burst2_ns 254 127" >> wake_windows.txt
let guards = ready_seen and (abs(idet_open_na) lt 1) and (ratio_avg ge det_ratio_min) and (ratio_avg le det_ratio_max)
let guards = guards and (isupply_ma gt isupply_min * 1e3)
if guards
  echo "wake bits judged"
else
  echo "no figures: ready never rose, the open-drain current is 1 nA or more, id/isat is outside its window or the circuit is not biased"
end
.endc
.end
