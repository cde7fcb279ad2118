* Readout link test, PRBS-7 at 1 Gb/s with 2 mVpp at the detector, current-driven
.param vgdet=0.4
.include benches/fixture.spice
.include benches/prbs7.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0

* 254 lead-in bits, then 127 counted bits
.param burst=20n
.csparam burst={burst}
xburst pattern 0 prbs7_burst start={burst}

* The incident amplitude follows the sensed current, so that the detector
* swings 2 mVpp at every corner while its responsivity spreads
bstim stim 0 v = 2m * (1 - min(max(v(ratio), 0), 0.9)) / {det_resp(vgdet)} * v(pattern)

.control
save outp outn voc ratio vdd i(vdd)
let tcount = burst + 254n
let tend = burst + 381n
let tstop = tend + 4n
tran 10p $&tstop 0 50p
let vout = v(outp) - v(outn)
meas tran ratio_avg avg v(ratio) from=$&burst to=$&tend
meas tran isupply avg i(vdd) from=$&burst to=$&tend
meas tran voc_pp pp v(voc) from=$&tcount to=$&tend
let isupply_ma = -isupply * 1e3
let voc_mvpp = voc_pp * 1e3
echo "detector current ratio $&ratio_avg, supply current $&isupply_ma mA, detector swing $&voc_mvpp mVpp"
set wr_singlescale
set wr_vecnames
wrdata link_wave.txt vout voc
let burst_ns = burst * 1e9
echo "window $&burst_ns 254 127" > link_windows.txt
let biased = (isupply_ma gt isupply_min * 1e3) and (ratio_avg ge det_ratio_min) and (ratio_avg le det_ratio_max)
if biased
  echo "idet_ratio = $&ratio_avg"
  echo "link bits judged"
else
  echo "no figures: the supply current is below half its design value, or id/isat is outside its window"
end
.endc
.end
