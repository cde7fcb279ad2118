* One gain stage driving the next, biased through a PMOS mirror
vdd vdd 0 {vdd}
vstage vdd vdd_stage 0

* Bias: a resistor-defined reference copied 1:1 into each stage's diode
XPR pref pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRR pref 0 0 sky130_fd_pr__res_high_po w=0.35 l={bias_l}
XP1 ib1 pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP2 ib2 pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP3 ib3 pref vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.param bias_l=7.5

* Differential drive at the stage's output level, 200 ohm a side like a stage's load
vcm cm 0 {vdd-0.3}
vsp sp cm dc 0 ac 0.5
vsn sn cm dc 0 ac 0.5 180
rsp sp inp 200
rsn sn inn 200

* Stage under test, the next stage as its load, and that stage's own load
x1 vdd_stage 0 ib1 inp inn outp outn gain_stage
x2 vdd 0 ib2 outp outn o2p o2n gain_stage
x3 vdd 0 ib3 o2p o2n o3p o3n gain_stage

.control
save v(inp) v(inn) v(outp) v(outn) v(ib1) i(vstage)
op

* The stage draws 2.5 mA, so below half of that it is taken as unbiased and prints nothing.
let stage_ma = i(vstage) * 1e3
let ibias_v = v(ib1)
let output_v = (v(outp) + v(outn)) / 2
echo "stage current $&stage_ma mA, ibias pin $&ibias_v V, output level $&output_v V"
let biased = stage_ma gt 1.25
set biased = "$&biased"
set stage = "$&stage_ma"

ac dec 50 10meg 50g
let response = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))

* A measure that fails leaves these zeros, which fail the row.
let gain_100m = 0
let f3db = 0
meas ac gain_100m find response at=100e6
let cutoff = gain_100m / sqrt(2)
meas ac f3db when response=cutoff fall=1 from=100e6

if $biased
  let bw_ghz = f3db / 1e9
  echo "stage_ma = $stage"
  echo "gain_vv = $&gain_100m"
  echo "bw_ghz = $&bw_ghz"
else
  echo "no figures: the stage current is below half its design value"
end
.endc
.end
