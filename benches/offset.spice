* Residual output offset with the offset loop settled, and the offset that it cancels
.param vgdet=0.4
.include benches/fixture.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vstim stim 0 dc 0 ac 1

* The operating point is taken while acquiring, where the loop cannot hold. acquire then
* falls and the loop settles again at its normal bandwidth.
vacq acq_in 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)

.control
save outp outn i(vdd) xdut.a1p xdut.a1n xdut.retp xdut.retn
op
let isupply_ma = -i(vdd) * 1e3
set isupply_ma = "$&isupply_ma"

* Gain from the first gain stage's inputs to the output, flat from DC to well past 100 MHz
ac lin 1 100meg 100meg
let chain = mag((v(outp) - v(outn)) / (v(xdut.a1p) - v(xdut.a1n)))
set chain = "$&chain"

tran 5n 5u 0 5n
let vout = v(outp) - v(outn)
let correction = v(xdut.retp) - v(xdut.retn)
meas tran residual avg vout from=4.5u to=5u
meas tran residual_spread pp vout from=4.5u to=5u
meas tran held avg correction from=4.5u to=5u
meas tran isupply avg i(vdd) from=4.5u to=5u
let isupply_tran_ma = -isupply * 1e3
let residual_mv = abs(residual) * 1e3
let signed_mv = residual * 1e3
let spread_mv = residual_spread * 1e3

* With the loop settled the output is near zero, so the chain's own offset is
* minus the chain gain times the correction at the far ends
let open_loop_mv = -held * $chain * 1e3
echo "residual $&signed_mv mV (moves $&spread_mv mV over the last 0.5 us), open-loop offset $&open_loop_mv mV, chain gain $chain"
if (isupply_tran_ma gt isupply_min * 1e3) and (spread_mv lt 1)
  echo "residual_mv = $&residual_mv"
  echo "open_loop_mv = $&open_loop_mv"
else
  echo "no figure: the circuit is not biased or the loop has not settled"
end
.endc
.end
