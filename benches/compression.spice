* Readout output 1 dB compression at 200 MHz, stepped tone at the detector
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}

* Fourteen steps of 40 ns (eight cycles each) from 20 ns, 2 mVpp to 80 mVpp
* geometrically, switched at zero crossings of the tone
.param step=40n first=20n ratio={exp(ln(40) / 13)}
vlevel level 0 pwl(0 1m {first} 1m
+ {first + 1 * step} {1m * ratio ** 1} {first + 2 * step} {1m * ratio ** 2} {first + 3 * step} {1m * ratio ** 3}
+ {first + 4 * step} {1m * ratio ** 4} {first + 5 * step} {1m * ratio ** 5} {first + 6 * step} {1m * ratio ** 6}
+ {first + 7 * step} {1m * ratio ** 7} {first + 8 * step} {1m * ratio ** 8} {first + 9 * step} {1m * ratio ** 9}
+ {first + 10 * step} {1m * ratio ** 10} {first + 11 * step} {1m * ratio ** 11} {first + 12 * step} {1m * ratio ** 12}
+ {first + 13 * step} {1m * ratio ** 13})
bstim stim 0 v = {det_incident(2, 5u)} * v(level) * sin(2 * pi * 200e6 * (time - {first}))

.tran 10p {first + 14 * step} 0 20p

.control
save outp outn voc vdd i(vdd) i(v.xdetector.vsense)
run
meas tran idet_avg avg i(v.xdetector.vsense) from=20n to=580n
meas tran isupply avg i(vdd) from=20n to=580n
let idet_ua = idet_avg * 1e6
let isupply_ma = -isupply * 1e3
echo "detector current $&idet_ua uA, supply current $&isupply_ma mA"
let vout = v(outp) - v(outn)
let vin = v(voc)
set wr_singlescale
set wr_vecnames
wrdata compression_wave.txt vin vout
let biased = (idet_ua gt 4.5) and (idet_ua lt 5.5) and (isupply_ma gt 10.6)
if biased
  echo "compression judged"
else
  echo "no figures: the detector current or the supply current is off its design value"
end
.endc
.end
