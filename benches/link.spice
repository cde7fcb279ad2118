* Readout link test, PRBS-7 at 1 Gb/s with 2 mVpp at the detector, current-driven
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}

* 254 lead-in bits, then 127 counted bits, from 20 ns
.include benches/prbs7_link.spice
bstim stim 0 v = {det_incident(2m, 5u)} * v(pattern)

.control
save outp outn voc vdd i(vdd) i(v.xdetector.vsense)
tran 10p 405n 0 20p
let vout = v(outp) - v(outn)
meas tran idet_avg avg i(v.xdetector.vsense) from=20n to=405n
meas tran isupply avg i(vdd) from=20n to=405n
meas tran voc_pp pp v(voc) from=274n to=401n
let idet_ua = idet_avg * 1e6
let isupply_ma = -isupply * 1e3
let voc_mvpp = voc_pp * 1e3
echo "detector current $&idet_ua uA, supply current $&isupply_ma mA, detector swing $&voc_mvpp mVpp"
set wr_singlescale
set wr_vecnames
wrdata link_wave.txt vout
let biased = (idet_ua gt 4.5) and (idet_ua lt 5.5) and (isupply_ma gt 10.6)
if biased
  echo "link bits judged"
else
  echo "no figures: the detector current or the supply current is off its design value"
end
.endc
.end
