* Offset loop acquisition from power-up under the control logic, open-drain mode
.param vgdet=0.4 inject=0
.include benches/operating.spice
.include cells/readout.spice
.include benches/detector.spice

* en rises on the clock edge at 0.61 us and ready 256 clocks later at 5.73 us
vdd vdd 0 pwl(0 0 0.3u {vdd})

* Logic inputs
vrst rst_n 0 pwl(0 0 0.4u 0 0.4001u {vdd})
venable cfg_enable 0 pwl(0 0 0.605u 0 0.6051u {vdd})
vmode cfg_mode 0 0

* Control logic co-simulated in Icarus, with its clock from an XSPICE oscillator as in the
* wake bench
vclock_rate clock_rate 0 1
.model clock_osc d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
aclock clock_rate d_clk clock_osc
.model logic_in adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ctrl.vvp"]
abridge_in [rst_n cfg_enable cfg_mode] [d_rst_n d_enable d_mode] logic_in
actrl [d_clk d_rst_n d_enable d_mode] [d_en d_en_idet d_ready d_acquire] ctrl
abridge_out [d_en d_en_idet d_ready d_acquire] [en_logic idet_logic ready acquire_logic] logic_out

* Enables through kit buffers, in the fixture's order, so that a mismatch sample draws the
* same devices as in the other benches
xbuf_en en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_idet idet_logic 0 0 vdd vdd en_idet sky130_fd_sc_hd__buf_2
xbuf_acq acquire_logic 0 0 vdd vdd acquire sky130_fd_sc_hd__buf_2
cready ready 0 5f

xdetector det stim voc ratio detector vg={vgdet}
xdut vdd 0 en en_idet acquire det outp outn readout
cload_p outp 0 200f
cload_n outn 0 200f
vstim stim 0 0

* A test offset in nA, a differential current into the first gain stage's inputs. Each nA
* gives about 1.95 mV at the output at tt, 2.35 at slow_hot and slow_cold and 1.48 at
* fast_cold, so 150 nA and, at fast_cold, 190 nA give 280 to 350 mV.
iinject_p 0 xdut.a1p {inject * 1n}
iinject_n xdut.a1n 0 {inject * 1n}

.control
save outp outn ready en acquire vdd i(vdd) xdut.retp xdut.retn
tran 1n 7.8u 0 1n
let vout = v(outp) - v(outn)
let vready = v(ready)
meas tran ten when v(en)=0.9 rise=1
meas tran tready when vready=0.9 rise=1
meas tran tacquired when v(acquire)=0.9 fall=1
meas tran vout_ready find vout at=tready
let vout_size = abs(vout)
let after_ready = tready + 2u
meas tran vout_after max vout_size from=$&tready to=$&after_ready
meas tran isupply avg i(vdd) from=5u to=5.5u
let correction = v(xdut.retp) - v(xdut.retn)
meas tran held avg correction from=7.3u to=7.8u
let isupply_ma = -isupply * 1e3
let correction_mv = held * 1e3
let ready_offset_mv = abs(vout_ready) * 1e3
let settled_offset_mv = vout_after * 1e3

* Settled means within 5 mV from then until ready
let late = (time gt ten) and (time lt tready) and (abs(vout) gt 5m)
let last_late = vecmax(late * time)
let settle_us = abs((last_late - ten) * (last_late gt ten)) * 1e6
let wait_us = (tready - ten) * 1e6
echo "en at $&ten s, ready $&wait_us us later, acquire fell at $&tacquired s; correction $&correction_mv mV at the far ends"
echo "output offset $&ready_offset_mv mV when ready rises"
let guards = (isupply_ma gt isupply_min * 1e3) and (wait_us gt 5.1) and (wait_us lt 5.14) and (abs(tacquired - tready) lt 1n)
if guards
  echo "settle_us = $&settle_us"
  echo "ready_offset_mv = $&settled_offset_mv"
else
  echo "no figures: the circuit is not biased, or ready or acquire did not follow the 256-clock sequence"
end
.endc
.end
