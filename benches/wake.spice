* Readout wake-up under its control logic: supply ramp, open-drain bits, mode change, current-driven bits
.param vgdet=0.4
.include cells/readout.spice
.include benches/detector.spice

vdd vdd 0 pwl(0 0 1u {vdd})

* Logic inputs, with the clock at 50 MHz
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 1.2u 0 1.2001u {vdd})
venable cfg_enable 0 pwl(0 0 1.505u 0 1.5051u {vdd})
vmode cfg_mode 0 pwl(0 0 6.775u 0 6.7751u {vdd})

* Control logic co-simulated in Icarus
.model logic_in adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/readout_ctrl.vvp"]
abridge_in [clk rst_n cfg_enable cfg_mode] [d_clk d_rst_n d_enable d_mode] logic_in
actrl [d_clk d_rst_n d_enable d_mode] [d_en d_en_idet d_ready] ctrl
abridge_out [d_en d_en_idet d_ready] [en_logic idet_logic ready] logic_out

* Enables through kit buffers, so no ideal source drives an analog block
xbuf_en en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_idet idet_logic 0 0 vdd vdd en_idet sky130_fd_sc_hd__buf_2
cready ready 0 5f

xdetector det stim voc detector vg={vgdet}
xdut vdd 0 en en_idet det outp outn readout
cload_p outp 0 200f
cload_n outn 0 200f

* Two bursts of 254 lead-in and 127 counted bits, each set to 2 mVpp at the
* detector in its mode: open-drain first, current-driven after the change
.include benches/prbs7_wake.spice
vscale scale 0 pwl(0 {det_incident(2m, 0)} 6.8u {det_incident(2m, 0)} 6.8001u {det_incident(2m, 5u)})
bstim stim 0 v = v(scale) * v(pattern)

.control
save outp outn ready en en_idet vdd i(vdd) i(v.xdetector.vsense)
tran 20p 7.255u 0 50p
let vout = v(outp) - v(outn)
let vready = v(ready)
* The open-drain current is averaged over the counted open-drain bits, where
* the gate's settling through the 1.5 pF is down to a small fraction of a nA
meas tran idet_open avg i(v.xdetector.vsense) from=6.64u to=6.767u
meas tran idet_driven avg i(v.xdetector.vsense) from=7.12u to=7.247u
meas tran isupply avg i(vdd) from=6.386u to=7.247u
let idet_open_na = idet_open * 1e9
let idet_driven_ua = idet_driven * 1e6
let isupply_ma = -isupply * 1e3
let ready_seen = vecmax(v(ready)) gt 0.9
echo "detector current $&idet_open_na nA open-drain, $&idet_driven_ua uA current-driven, supply $&isupply_ma mA"
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt vout vready
let guards = ready_seen and (abs(idet_open_na) lt 1) and (idet_driven_ua gt 4.5) and (idet_driven_ua lt 5.5) and (isupply_ma gt 10.6)
if guards
  echo "wake bits judged"
else
  echo "no figures: ready never rose, or a detector current or the supply current is off its design value"
end
.endc
.end
