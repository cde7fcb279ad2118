* Readout supply power from a transient, everything enabled
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0
vstim stim 0 0

.control
save vdd i(vdd) i(v.xdetector.vsense)
tran 1n 3u 0 5n
meas tran isupply avg i(vdd) from=2u to=3u
meas tran vsupply avg v(vdd) from=2u to=3u
meas tran idet avg i(v.xdetector.vsense) from=2u to=3u
let isupply_ma = -isupply * 1e3
let idet_ua = idet * 1e6
let power = -isupply * vsupply * 1e3
echo "supply current $&isupply_ma mA, detector current $&idet_ua uA"
let biased = isupply_ma gt isupply_min * 1e3
if biased
  echo "total_mw = $&power"
else
  echo "no figures: the supply current is below half its design value"
end
.endc
.end
