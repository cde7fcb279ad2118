* Offset loop: closed-loop corner against the doubler's coupling corner, and step response
.param vgdet=0.4 acquire=0
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 {acquire * vdd}
vstim stim 0 dc 0 ac 1

* A 20 nA differential step into the first gain stage's inputs once the loop has settled:
* about 2 mV at a1 and 35 to 45 mV at the output, well inside the hold window
istep_p 0 xdut.a1p pulse(0 20n 1u 1n 1n 20u 40u)
istep_n xdut.a1n 0 pulse(0 20n 1u 1n 1n 20u 40u)

.control
save outp outn i(vdd) xdut.xftd.dp xdut.xftd.dn xdut.a1p xdut.a1n xdut.retp xdut.retn
op
let isupply_ma = -i(vdd) * 1e3
let biased = isupply_ma gt isupply_min * 1e3
set biased = "$&biased"
set isupply_ma = "$&isupply_ma"

* Loop gain from the first gain stage's inputs round to the far ends of the returns. The
* coupling network adds its own pole, 1/(1 + jf/fc), where fc is its corner taken from
* (a1 - r)/(dp - r), which leaves the loop's own contribution out.
ac dec 40 1k 100meg
let dp = v(xdut.xftd.dp) - v(xdut.xftd.dn)
let a1 = v(xdut.a1p) - v(xdut.a1n)
let r = v(xdut.retp) - v(xdut.retn)
let return_db = db((a1 - r) / (dp - r))
meas ac return_top find return_db at=100e6
let return_drop = return_db - return_top
meas ac fcoupling when return_drop=-3 rise=1
let lowpass = 1 / (1 + j(frequency / fcoupling))
let loop_gain = -(r / a1) * lowpass
let loop_db = db(loop_gain)
meas ac floop when loop_db=0 fall=1
let loop_phase = 180 + cph(loop_gain) * 180 / pi
meas ac margin find loop_phase at=floop
let loop_khz = floop / 1e3
let coupling_mhz = fcoupling / 1e6
let loop_ratio = floop / fcoupling
set loop_khz = "$&loop_khz"
set coupling_mhz = "$&coupling_mhz"
set loop_ratio = "$&loop_ratio"
set margin = "$&margin"

tran 2n 7u 0 5n
let vout = v(outp) - v(outn)
meas tran before avg vout from=0.8u to=1u
meas tran peak max vout from=1u to=7u
meas tran low min vout from=1u to=7u
meas tran after avg vout from=6.5u to=7u
let step = peak - before
let undershoot = 100 * (before - low) / step
let overshoot = abs(undershoot * (undershoot gt 0))
let step_mv = step * 1e3
let settled = abs(after - before) lt 0.1 * step
echo "output step $&step_mv mV, supply current $isupply_ma mA"

if $biased and (step_mv gt 10) and settled
  echo "loop_khz = $loop_khz"
  echo "coupling_mhz = $coupling_mhz"
  echo "loop_ratio = $loop_ratio"
  echo "phase_margin_deg = $margin"
  echo "overshoot_pct = $&overshoot"
else
  echo "no figures: the circuit is not biased, the step did not reach the output or the loop did not bring it back"
end
.endc
.end
