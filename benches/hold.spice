* Offset loop under a strong unbalanced burst: 2 us of 50 mVpp with 60% ones at 1 Gb/s
.param vgdet=0.4 inject=0
.include benches/fixture.spice
.include benches/hold_pattern.spice

vdd vdd 0 {vdd}
ven en_in 0 {vdd}
videt idet_in 0 {vdd}
vacq acq_in 0 0

* The pattern is the open-circuit voltage, -25 and +25 mV about the idle level, scaled by
* the sensed current as in the link bench
.param burst=0.5u
.csparam burst={burst}
xpattern pattern 0 hold_pattern start={burst}
bstim drive 0 v = (1 - min(max(v(ratio), 0), 0.9)) / {det_resp(vgdet)} * v(pattern)
vprobe stim drive dc 0 ac 1

* A test offset in nA into the first gain stage's inputs, so that the integrator holds a
* correction of some size when the loop lets go
iinject_p 0 xdut.a1p {inject * 1n}
iinject_n xdut.a1n 0 {inject * 1n}

.control
save outp outn i(vdd) voc xdut.a1p xdut.a1n xdut.retp xdut.retn xdut.xol.x xdut.xol.vr xdut.xol.run
op
let isupply_ma = -i(vdd) * 1e3
set isupply_ma = "$&isupply_ma"

* Output per volt of integrator state: the chain from the first gain stage's inputs at
* 100 MHz, times the correction transconductor from (x - vr) to the far ends at 10 kHz,
* where the loop's own signal sets both
ac lin 1 100meg 100meg
let chain = mag((v(outp) - v(outn)) / (v(xdut.a1p) - v(xdut.a1n)))
set chain = "$&chain"
ac lin 1 10k 10k
let transfer = mag((v(xdut.retp) - v(xdut.retn)) / (v(xdut.xol.x) - v(xdut.xol.vr)))
set transfer = "$&transfer"

let tstop = burst + 2.4u
set tstop = "$&tstop"
tran 20p $tstop 0 200p
let tend = burst + 2u
let state = v(xdut.xol.x) - v(xdut.xol.vr)
let before_from = burst - 0.1u
let after_from = tend - 50n
meas tran state_before avg state from=$&before_from to=$&burst
meas tran state_after avg state from=$&after_from to=$&tend
meas tran held_min min v(xdut.xol.run) from=$&burst to=$&tend
meas tran voc_pp pp v(voc) from=$&burst to=$&tend
meas tran isupply avg i(vdd) from=$&burst to=$&tend
let drift_mv = abs(state_after - state_before) * $chain * $transfer * 1e3

* The step of the state as the hold lets go, which a dummy node away from x's level
* would make by sharing charge with the integrator
meas tran trelease when v(xdut.xol.run)=0.9 rise=1 from=$&tend
let before_release = trelease - 5n
let after_release = trelease + 20n
meas tran state_held find state at=$&before_release
meas tran state_released find state at=$&after_release
let release_mv = abs(state_released - state_held) * $chain * $transfer * 1e3
let voc_mvpp = voc_pp * 1e3
let isupply_tran_ma = -isupply * 1e3
let state_mv = state_before * 1e3
echo "integrator state $&state_mv mV, moved by $&drift_mv mV at the output in the burst and $&release_mv mV when the hold let go (chain $chain, transconductor $transfer), detector swing $&voc_mvpp mVpp"
if (isupply_tran_ma gt isupply_min * 1e3) and (abs(voc_mvpp - 50) lt 2.5)
  echo "drift_mv = $&drift_mv"
  echo "release_mv = $&release_mv"
else
  echo "no figure: the circuit is not biased or the detector does not swing 50 mVpp"
end
.endc
.end
