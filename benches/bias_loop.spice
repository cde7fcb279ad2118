* Step response of the Vgs/R loop in bias_gen, for its stability
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0
vstim stim 0 0

* A small current step into the loop's sense node once everything has settled
istep 0 xdut.xbias.sense pulse(0 100n 0.5u 1n 1n 2u 10u)

.tran 1n 2.5u 0 1n

.control
save xdut.xbias.p2 i(vdd)
run
meas tran before avg v(xdut.xbias.p2) from=0.3u to=0.5u
meas tran after avg v(xdut.xbias.p2) from=2u to=2.5u
meas tran low min v(xdut.xbias.p2) from=0.5u to=2.5u
meas tran high max v(xdut.xbias.p2) from=0.5u to=2.5u
meas tran isupply avg i(vdd) from=0.3u to=0.5u
let step = after - before
let overshoot = 100 * ((step lt 0) * (after - low) + (step gt 0) * (high - after)) / abs(step)
let step_mv = step * 1e3
let isupply_ma = -isupply * 1e3
echo "p2 moved $&step_mv mV, supply current $&isupply_ma mA"
if (isupply_ma gt isupply_min * 1e3) and (abs(step_mv) gt 0.1)
  echo "overshoot_pct = $&overshoot"
else
  echo "no figure: the bias is not running or the step did not reach p2"
end
.endc
.end
