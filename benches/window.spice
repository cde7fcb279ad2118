* Offset loop hold window: PRBS-7 at 1 Gb/s ramped in amplitude until the loop holds
.param vgdet=0.4
.include benches/fixture.spice
.include benches/prbs7.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0

* Three PRBS-7 bursts back to back, 1143 bits, with the detector swing ramped
* from 2 to 14 mVpp between 0.2 and 1.1 us
xburst1 pattern middle1 prbs7_burst start=0
xburst2 middle1 middle2 prbs7_burst start=381n
xburst3 middle2 0 prbs7_burst start=762n
vlevel level 0 pwl(0 2m 0.2u 2m 1.1u 14m)
bstim stim 0 v = (1 - min(max(v(ratio), 0), 0.9)) / {det_resp(vgdet)} * v(level) * v(pattern)

.control
save outp outn voc i(vdd) xdut.xol.run
tran 20p 1.14u 0 100p
let vout = v(outp) - v(outn)
let run = v(xdut.xol.run)
meas tran isupply avg i(vdd) from=0 to=0.2u
meas tran quiet min run from=0 to=0.2u
meas tran thold when run=0.9 fall=1
let from = thold - 20n
meas tran vout_high max vout from=$&from to=thold
meas tran vout_low min vout from=$&from to=thold
meas tran voc_high max v(voc) from=$&from to=thold
meas tran voc_low min v(voc) from=$&from to=thold
let isupply_ma = -isupply * 1e3
let hold_vin_mvpp = (voc_high - voc_low) * 1e3
let hold_vout_mvppd = (vout_high - vout_low) * 1e3
let quiet_v = quiet
echo "the loop ran through the first 0.2 us at 2 mVpp down to $&quiet_v V on its run line"
if (isupply_ma gt isupply_min * 1e3) and (quiet gt 0.9)
  echo "hold_vin_mvpp = $&hold_vin_mvpp"
  echo "hold_vout_mvppd = $&hold_vout_mvppd"
else
  echo "no figures: the circuit is not biased or the loop held at 2 mVpp"
end
.endc
.end
