* Bias start-up from a supply ramp, and from en with the supply steady
.param vgdet=0.4
.param tramp=10n
.param toff1={tramp + 4u} ton1={toff1 + 1u} toff2={ton1 + 4u} ton2={toff2 + 0.3u} tend={ton2 + 4u}
.include benches/fixture.spice

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* en follows the supply, then falls and rises twice with the supply steady
ven en_in 0 pwl(0 0 {tramp} {vdd} {toff1} {vdd} {toff1 + 100p} 0 {ton1} 0 {ton1 + 100p} {vdd}
+ {toff2} {vdd} {toff2 + 100p} 0 {ton2} 0 {ton2 + 100p} {vdd})
videt idet_in 0 pwl(0 0 {tramp} {vdd})
vacq acq_in 0 0
vstim stim 0 0

* A 10 ns step limit resolves the settling time to 0.5% of the 2 us allowed
.tran 2n {tend} 0 10n

.control
save vdd en_in i(vdd)
run
let isupply = -i(vdd)
let vsupply = v(vdd)
let enable = v(en_in)
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt isupply vsupply enable
.endc
.end
