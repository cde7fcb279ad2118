* Readout burst recovery, a 50 mVpp unipolar burst then 2 mVpp data at 1 Gb/s, current-driven
.param vgdet=0.4
.include benches/fixture.spice
.include benches/burst_pattern.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0

* 100 burst bits at 0 and +50 mV, then 400 data bits at -1 and +1 mV
.param burst=20n
.csparam burst={burst}
xpattern pattern 0 burst_pattern start={burst}

* The pattern is the open-circuit voltage itself. The incident amplitude follows
* the sensed current as in the link bench, so that the detector swings exactly
* that at every corner.
bstim stim 0 v = (1 - min(max(v(ratio), 0), 0.9)) / {det_resp(vgdet)} * v(pattern)

.control
save outp outn voc ratio vdd i(vdd)
let tdata = burst + 100n
let tend = burst + 500n
let tstop = tend + 4n
tran 10p $&tstop 0 50p
let vout = v(outp) - v(outn)
meas tran ratio_avg avg v(ratio) from=$&burst to=$&tend
meas tran ratio_max max v(ratio) from=$&burst to=$&tend
meas tran isupply avg i(vdd) from=$&burst to=$&tend
meas tran vout_min min vout from=$&tdata to=$&tend
meas tran vout_max max vout from=$&burst to=$&tdata
let isupply_ma = -isupply * 1e3
let vout_max_mv = vout_max * 1e3
let vout_min_mv = vout_min * 1e3
echo "detector current ratio $&ratio_avg (at most $&ratio_max), supply current $&isupply_ma mA"
echo "output peak $&vout_max_mv mV in the burst, $&vout_min_mv mV at least after it"
set wr_singlescale
set wr_vecnames
wrdata burst_wave.txt vout voc
let burst_ns = burst * 1e9
echo "window $&burst_ns 100 400" > burst_windows.txt

let biased = (isupply_ma gt isupply_min * 1e3) and (ratio_avg ge det_ratio_min) and (ratio_avg le det_ratio_max)
if biased
  echo "idet_ratio = $&ratio_avg"
  echo "burst bits judged"
else
  echo "no figures: the supply current is below half its design value, or id/isat is outside its window"
end
.endc
.end
