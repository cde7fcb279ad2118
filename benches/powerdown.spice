* Readout supply current after power-down, en falling with the supply steady
.param vgdet=0.4
.param tdown=3u
.csparam tdown={tdown}
.include benches/fixture.spice

vdd vdd 0 {vdd}
vstim stim 0 0

* en_idet falls one clock before en, as the control logic orders it
ven en_in 0 pwl(0 {vdd} {tdown} {vdd} {tdown + 100p} 0)
videt idet_in 0 pwl(0 {vdd} {tdown - 20n} {vdd} {tdown - 20n + 100p} 0)
vacq acq_in 0 0

.control
save vdd i(vdd)
let on_from = tdown - 0.5u
let on_to = tdown - 0.1u
let off_from = tdown + 1u
let off_to = tdown + 1.1u
tran 1n $&off_to 0 2n
meas tran isupply_on avg i(vdd) from=$&on_from to=$&on_to
meas tran isupply_off avg i(vdd) from=$&off_from to=$&off_to
let isupply_ma = -isupply_on * 1e3
let powerdown_ua = -isupply_off * 1e6
echo "supply current $&isupply_ma mA before en fell, $&powerdown_ua uA 1 us after"
if isupply_ma gt isupply_min * 1e3
  echo "powerdown_ua = $&powerdown_ua"
else
  echo "no figures: the circuit was not biased before en fell"
end
.endc
.end
