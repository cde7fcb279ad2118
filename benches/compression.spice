* Readout output 1 dB compression at 200 MHz, stepped tone at the detector
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0

* Fourteen steps of 30 ns (six cycles each) from 20 ns. The tone's amplitude
* rises geometrically from 2 mVpp to 80 mVpp at the detector, ramped within each
* step, and each step is fitted over its last three cycles. A 200 ps step limit,
* 25 points a cycle, gives op1db within 0.5% of 100 ps at half the time.
.param step=30n first=20n growth={exp(ln(40) / 13)}
vlevel level 0 pwl(0 1m {first} 1m
+ {first + 1 * step} {1m * growth ** 1} {first + 2 * step} {1m * growth ** 2} {first + 3 * step} {1m * growth ** 3}
+ {first + 4 * step} {1m * growth ** 4} {first + 5 * step} {1m * growth ** 5} {first + 6 * step} {1m * growth ** 6}
+ {first + 7 * step} {1m * growth ** 7} {first + 8 * step} {1m * growth ** 8} {first + 9 * step} {1m * growth ** 9}
+ {first + 10 * step} {1m * growth ** 10} {first + 11 * step} {1m * growth ** 11} {first + 12 * step} {1m * growth ** 12}
+ {first + 13 * step} {1m * growth ** 13})
bstim stim 0 v = {det_incident(2, vgdet, idet_nom)} * v(level) * sin(2 * pi * 200e6 * (time - {first}))

.tran 10p {first + 14 * step} 0 200p

.control
save outp outn voc ratio vdd i(vdd) i(v.xdetector.vsense)
run
meas tran idet_avg avg i(v.xdetector.vsense) from=20n to=440n
meas tran isupply avg i(vdd) from=20n to=440n
meas tran ratio_avg avg v(ratio) from=20n to=100n
let idet_ua = idet_avg * 1e6
let isupply_ma = -isupply * 1e3
echo "detector current $&idet_ua uA, supply current $&isupply_ma mA"
let vout = v(outp) - v(outn)
let vin = v(voc)
set wr_singlescale
set wr_vecnames
wrdata compression_wave.txt vin vout
let biased = isupply_ma gt isupply_min * 1e3
if biased
  echo "idet_ratio = $&ratio_avg"
  echo "compression judged"
else
  echo "no figures: the supply current is below half its design value"
end
.endc
.end
