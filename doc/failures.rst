Design failures
===============

Each note gives what failed, the cause and the fix. Figures are from schematic
runs of the named bench at tt unless a corner is named.

Doubler input capacitance over 125 fF
-------------------------------------

With M1 to M4 at W 125 um the doubler's input capacitance was 139 fF, mostly
Cgs and the Miller share of Cgd (tb_ftd_stage). We cut the devices to W 105 um in
21 fingers, which gives 118 fF at tt and 123 fF at slow_cold, and still about
25 mS of gm at 2.3 mA. The noise attempts below gave this up. The low-threshold
doubler of W 216 um has 195 fF on the schematic and 217 fF drawn at tt
(ftd_stage_alone bench), where the fringe of the 54 input fingers to their
contact strips adds about 22 fF. Its own row holds the drawn figure to 225 fF.

Doubler tail current short of 5 mA
----------------------------------

The tail mirrors deliver about 4.5 mA at their 0.3 V drain, against 5 mA at the
diode's own drain voltage. Widening the tails to reach 5 mA put the crossing of
slow transistors and low resistors out of headroom (M1 to M4 at 0.29 V against
0.19 V of vdsat) and cost 2.9 dB there, so we kept the 100:1 mirror. The gm
target is met anyway, and the doubler gives 8.3 dB against 8.5 in the budget.

Noise over the limit from flicker noise in the doubler
------------------------------------------------------

The chain gives 4.55 nV/rtHz at 100 MHz against the limit of 3.5 (noise bench).
The plan budgeted the doubler devices with thermal noise alone. The kit's
nfet_01v8 model gives these small-area devices a flicker term at 100 MHz about
2.5 times their thermal noise, so M1 to M4 together give about 13.8 nV^2/Hz
against 3.8 budgeted, and the four are two thirds of the total. Flicker noise
falls only with gate area, which the input capacitance and the bandwidth bound.
L of 0.18 and 0.25 um helped little.

Three attempts were made on the doubler, each judged on the whole chain at tt (noise, ac and
power benches) against a floor of 1.5 GHz at slow_hot on schematics, to leave
room for extraction.

1. M1 to M4 widened from 105 to 180 um, and the tail gates filtered by 20 kohm
   and about 2.5 pF, because the tail diode's noise reached the output. Noise
   fell to 3.98 nV/rtHz, but the input capacitance rose to 192 fF through the
   Miller share of Cgd, and slow_hot fell to 1.46 GHz. Rejected.
2. Cascodes on both doubler outputs to remove the Miller term, M1 to M4 at
   240 um, loads cut to 120 ohm, cascode gates at 0.83 vdd from a divider.
   Noise 3.75 nV/rtHz, but the cascodes' 0.95 V of Vgs left M1 in triode at
   slow_hot (0.11 V across it), where gain fell to 27.9 dB and bandwidth to
   1.44 GHz. Rejected.
3. The same cascodes with their gates on vdd, M1 to M4 at 200 um. Noise
   3.81 nV/rtHz at tt (3.98 at slow_hot, 3.60 at slow_cold, 3.90 at
   fast_cold), 31.56 dB and 1.87 GHz at tt, 1.68 GHz at slow_hot, every device
   0.15 V or more above saturation at the four corners. Kept.

At tt the 3.81 nV/rtHz splits into about 2.6 nV^2/Hz from the 10 kohm, 4.7 of
doubler flicker, 4.3 of doubler thermal noise and 2.9 from the rest. Flicker
power times input capacitance is about constant for a given device, so the
bandwidth caps the flicker term near its present value, and halving the thermal
term would need two to three times the doubler current, about 25 mW more than
the 43 mW allows. The bias change for the low-resistor crossing (below) left
3.82 nV/rtHz at tt, and the row stays pending with that figure.
The levers left were outside the doubler: a larger gate-bias resistor, a quieter
first gain stage, or a lower bandwidth target. A fourth attempt, the low-threshold
doubler below, met the row.

Doubler noise with low-threshold devices
----------------------------------------

M1 to M4 are now nfet_01v8_lvt. The kit's lvt flicker fit is about 2000 times
lower than nfet_01v8's at 100 MHz, so the doubler's flicker term fell from
5.0 to under 0.01 nV^2/Hz (tb_ftd_stage), and the stage's own noise from 3.54 to
2.60 nV/rtHz. This rests on the kit's flicker model, extrapolated four to five
decades. What is left is channel thermal noise, about 1.7 times 4kT/gm at
L 0.15 um.

Gate area no longer buys noise, so W only trades the doubler's noise against
the input pole. From 200 to 280 um the chain's noise at the worst crossing
moved by about 3% while the bandwidth at tt fell from 1.90 to 1.66 GHz. We chose
216 um in 4 um fingers, which keeps the former bandwidth and input capacitance
(1.87 GHz at tt, 1.67 at slow_hot, 168 fF).

More tail current did not help either. With the load drop held at ss, 85 C,
1.71 V and low resistors, the doubler's gain is gm/Id times half the drop, so
what the devices gain the following stages lose. Tails of 100, 112, 126 and 140
fingers, each with RL scaled, gave 3.67, 3.66, 3.66 and 3.68 nV/rtHz at that
crossing. We kept 20% more current (39.3 mW in all at tt), now drawn as 48 tail
fingers of 12 um against the 5 um diode.

The chain now gives 2.92 nV/rtHz at tt and 3.35 at slow_hot, but 3.63 at ss,
85 C, 1.71 V, low resistors and 3.62 at ff at the same conditions, over the
limit. There the 10 kohm alone is 3.8 nV^2/Hz, M1 to M4 5.5, and the first gain
stage 2.0, about half of it that pair's flicker noise. A trial with low-threshold
gain-stage pairs gave 3.43 at both crossings. A larger drop (0.75 V, which the
regular cascodes below would allow) gave 3.53 and cost 4% of bandwidth, so the
drop stays at 0.60 V. With the low-threshold gain-stage pairs in place and both
drawn blocks extracted, the chain gives 2.73 nV/rtHz at tt, 3.19 at slow_hot and
3.41 at the worst crossing (noise bench).

Supply rejection of the doubler
-------------------------------

With the cascode gates on vdd, 1 V of supply ripple at 100 MHz reached the
output as if 50 mV were at the detector (24 to 27.6 dB). The gates now sit on
vcas, 46 kohm from vdd into 11.4 pF (0.29 MHz), and the cascodes are regular
nfet_01v8 at L 0.2 um. The lvt cascodes passed 10 to 15% of the load ripple to
their sources through their gds, and from there M1's Cgd carried it to the input
gate. The regular ones pass 5 to 7%, and because the lvt core needs less gate
voltage they still keep 0.22 V above Vdsat at ss, 85 C, 1.71 V, low resistors,
with M1 to M4 at 0.20 V.

The psrr bench gives 50 to 53 dB at 10 MHz but 37.2 to 39.8 dB at 100 MHz
over the four corners and four crossings. Driving each block's supply alone
shows why: the doubler's own branch gives 48 to 53 dB at both frequencies, but
det_bias alone gives 39.1 to 41.5 dB at 100 MHz. The source's drain node (mid)
follows about half of the supply ripple at 100 MHz, and det carries about 1%,
which the input network treats as signal. The fix is in det_bias (below).

Gain stage short of gain at L 0.15 um
-------------------------------------

With the 44 um pair at L 0.15 um, gm times ro was about 16 and each stage gave
2.40, so three stages gave 22.9 dB against 24.9 budgeted (tb_gain_stage). At
L 0.18 um gm times ro is about 34 and each stage gives 2.56.

Buffer output level and sink headroom
-------------------------------------

nfet_01v8 has a threshold of about 0.7 V at L 0.15 um, 0.79 V with body effect,
so a follower cannot bring a 1.5 V input down to the planned 0.8 V at a sensible
width. A 40 um follower gave 0.58 V at tt and left the sink at 0.28 V at the
negative peak of 550 mVppd at slow_cold. At 56 um the output sits at 0.63 V at tt
and the sink keeps 0.32 V at slow_cold. The 0.8 V output level is not met and
nothing downstream needs it.

Buffer pole held down by its sinks
----------------------------------

Sinks of 240 um put enough drain capacitance on the outputs to hold the buffer
pole at 6.4 GHz. At 120 um each the pole is at 8.4 GHz, with about 0.18 V of
vdsat.

Doubler gate level above the planned 0.95 V
-------------------------------------------

The replica of a doubler device at 20 uA/um over the tail's 0.3 V gives
vb = 1.17 V at tt, because body effect at the 0.3 V source raises Vgs to 0.87 V.
With 0.95 V on the gates the tails would sit near 0.1 V. We kept the replica,
since it is the level the doubler needs, and the doubler's tails sit at 0.27 to
0.32 V over the corners. The det_bias ibias pin sits near vdd - 1.3 V (0.35 V at
slow_cold), because the pfet's threshold is about 1.0 V, and bias_gen's 5 uA sink
works there.

ib_det mirror ratio off by narrow-width effects
-----------------------------------------------

A 1.6 um sink mirrored from 8 um fingers gave 3.27 uA where the ratio predicted
4.06 uA, because narrow-width effects shift the threshold. Every NMOS mirror in
bias_gen is now built from 1.6 um fingers, so each ratio is a finger count.

Detector current out of its guard window in mismatch
----------------------------------------------------

With the det_bias diode and source at 3 by 2 um, one of the 20 mismatch samples
of the compression bench drew 5.57 uA, outside the 10% window around 5 uA, so
that sample printed no figure. Both PMOS are now 12 by 8 um, and the 20 samples
span 4.61 to 5.31 uA. Most of the remaining spread comes from the beta
multiplier's own mismatch. A larger ib_det sink in bias_gen did not help: an
L of 8 um shifted the ratio by 17%, and a series pair lowered it by 8%.

Detector current follows the constant-gm bias over the corners
--------------------------------------------------------------

ib_det is a copy of the beta multiplier's current, which follows 1/(beta R^2).
It gives 4.95 uA at tt, 4.22 uA at slow_hot, 3.60 uA at slow_cold and 6.00 uA
at fast_cold, so every bench that checks the detector current against 5 uA
plus or minus 10% prints no figure at the three non-typical corners. The
resistor corners alone move a resistor-defined current by 13 to 15%, so no
untrimmed reference built from the kit's poly resistors holds 10%. The window
is now on Id/Isat (0.3 to 0.85), and the current is a sixteenth of the Vgs/R
loop's (below), which spreads less.

Input network still settling when ready rose
--------------------------------------------

The wake bench checks that the detector current stays under 1 nA in open-drain
mode. With the plan's 128-clock start-up wait it read 1.1 nA over the counted
open-drain bits, and 2.3 nA just before them. That current is the gate node's
settling through the 1.5 pF, as vbq follows its filter. The plan took the vb
filter's time constant as 0.2 us, and twelve of them fitted into 128 clocks,
but with the tail capacitances and the 10 kohm to the gate the network settles
with about 0.4 us. readout_ctrl now waits 240 clocks (4.8 us), and the current
over the counted open-drain bits is 0.01 nA.

Figures away from the budget
----------------------------

Against the plan's expectations at tt, the first whole-circuit run gives more
gain (31.58 dB against about 29) because the cascoded doubler gives about
10.4 dB against 8.5 and the buffer loses 1.3 dB against 2.5, its body effect
being smaller than planned. Compression is 806 mVppd against about 550 for the
same reason at the buffer, and because the short-channel pairs of the last gain
stage stay linear beyond the square-law estimate. Noise is 3.82 nV/rtHz against
about 2.8, as explained above. Bandwidth (1.87 GHz), power (36.3 mW) and
start-up (0.79 us) are near their budgets.

Doubler out of headroom at ss, 85 C and low resistors
-----------------------------------------------------

At this crossing the constant-gm currents rise 1.46 times, and the doubler's
load drop grew to 0.77 V while its tails sat at 0.44 V. With regular-threshold
cascodes M1 to M4 had 0.18 V across them against 0.16 V of Vov, and the chain's
gain fell to 26.6 dB (ac bench on signoff/crossings.toml). Low-threshold
cascodes gave M1 to M4 0.26 V, but left the cascodes themselves in triode,
0.23 V against 0.33 V of Vov, at 27.7 dB. The cascodes' margin is about their
threshold less the load drop, whatever the supply, so the fix is in the
current. ib_ftd and the vb replica now take a current of a device's Vgs over
poly from a small loop in bias_gen, whose load drop moves far less with the
resistors. At the crossing the load drop is now 0.61 V, M1 to M4 keep 272 mV
above Vov and the cascodes 58 mV, and the gain is 28.4 dB.

Making all of that loop's resistor res_generic_po, like the loads, would give
the cascodes 91 mV at the crossing but costs 3.1% of noise at slow_hot, where
that resistor rises 25%. It is 85% res_high_po, for 58 mV and 1.7% of noise.

The first version of the loop, a source follower into the PMOS diode, ran out of
headroom at ss and 0 C, where the diode needs 1.16 V. A common-source gain
device into the diode, with a mirrored copy feeding the resistor, fixed it. Its
first compensation left about 10 degrees of phase margin, with the p2 pole near
60 MHz below a 90 MHz unity gain. A lower sense current, a long gain device and
0.85 pF on the sense node now give 73 to 84 degrees, and the bias_loop bench
shows under 1% of overshoot at every corner. A 1.7 pF capacitor there slowed the
whole circuit's start-up to 1.1 us, because the sense node slews on 2.7 uA, so
it was halved.

Detector current copied below its ratio
---------------------------------------

The detector current now comes from the Vgs/R loop at a sixteenth of its
50 uA. A 5 um PMOS finger against the 10 um unit fingers carried 1.11 to 1.15
times half a unit over the corners, two unit fingers in series 0.96 to 0.99,
and a 10/2 finger 0.78 to 0.84. The copy is now one whole unit finger, and the
halving is a 4:2 NMOS finger count at L 2 um. The sink sits at 0.52 V against
its diode's 0.68 V and det_bias's own mirror loses 0.75%, so the current is
3.07 uA at tt (Id/Isat 0.491) rather than 3.13 uA. The benches take the
measured value.

Power-down current over 1 uA at ff, 85 C and 1.71 V
---------------------------------------------------

With every mirror input pulled to its rail the crossings still read 1.06 and
1.07 uA (powerdown bench). The vcm switch in bias_gen, a 40/0.15 PMOS that is
off with the whole supply across it, leaked 0.94 uA into the vcm clamp, and
det_bias's inverter PMOS (1.68/0.15) another 48 nA. Both are now L 0.25 um,
which cuts their leakage by about four orders of magnitude. The reading is
0.068 uA there and 0.059 uA at tt, still a settling tail rather than leakage.

Gain lost with a plain low-threshold swap in the gain stage
-----------------------------------------------------------

With the 44 um pair changed to nfet_01v8_lvt at L 0.18 um the chain fell from
28.26 to 27.69 dB at ff, 85 C, 1.71 V and low resistors (ac bench). The lvt
device's output conductance is higher (gm times ro about 23 instead of 34 at
tt), and the low RL of that corner leaves nothing to spare. At L 0.15 um it was
27.36 dB, and L 0.25 um cost about 4 dB at every corner. A 48 um pair at
L 0.16 um gives 29.0 dB there, with more bandwidth than before.

Gain-stage tails short of headroom at ss, 85 C, 1.71 V and low resistors
------------------------------------------------------------------------

The lower Vgs of the lvt pair lifted the tails from 75 to 95 mV above Vdsat to
170 to 200 mV at this crossing, but their gds was still 0.7 mS against 0.26 mS
at tt. We halved the tail mirror's current density (8 um units, W 400 um, the
same 50:1 ratio), which gives 263 to 272 mV. The buffer's followers became
lvt devices too, which lifts the output level from 0.62 to 0.77 V at tt and
leaves the sinks 326 mV above Vdsat at the crossing.

Supply rejection held at 100 MHz by the detector current source
----------------------------------------------------------------

With the doubler's cascode gates filtered, the supply-rejection row still read
37.2 to 39.8 dB at 100 MHz over the corners (psrr bench). Driving each block's
supply on its own gave 48 to 52 dB for the doubler, 55 to 63 dB for bias_gen
and 39 to 41.5 dB for det_bias. The drain of the detector current source (mid)
followed about half the supply ripple at 100 MHz through the source's junction
and overlap capacitance, and the steering cascode passed it to det as signal
current. About 1 pF of NMOS gate capacitance from mid to vss gives 48 to 50 dB,
and the current still settles in under 5 ns after an en_idet edge.

Doubler loads shorted at their midpoints after a primitive changed
------------------------------------------------------------------

The doubler and the gain stage share layout/devices.py. When the gain stage's
resistor primitive went from two to four contact rows at each end by default,
the doubler's load quad, drawn with the default, grew heads that joined the
midpoints of its two loads. Each output then saw half its load differentially,
and the whole chain lost 6 dB (28.5 dB against 34.4 dB at tt, ac bench with the
drawn blocks extracted). LVS of ftd_stage reports it as an unmatched net with
three resistor ends. The doubler's script now names its two contact rows.

Whole-circuit transients twenty times slower with the drawn blocks extracted
-----------------------------------------------------------------------------

Magic's extraction gives one device per finger, and ngspice spends most of a
transient evaluating BSIM4 devices. With the doubler at 867 extracted devices
and each gain stage at 83, one compression run took 10 minutes against 25 s on
the schematics, which put CI far over its budget. The doubler's tails now have
12 um fingers against the 5 um diode, its cascodes 12.5 um fingers and its gate
capacitors 28 um fingers (the longest that Magic's latch-up rule allows with a
tap bar at each end), and the gain stage's tail has 20 um fingers. That gives
591 and 49 devices, with the currents within 1.2% of their former values. The
link bench now limits the step to 50 ps and the wake bench to 500 ps, which give
the same figures as the former limits on the schematics. The compression bench
steps its tone every 30 ns at a 100 ps limit, within about 1% of its former
figures, and the wake bench's supply ramp and enable come 0.9 us earlier. CI
then took 24 min 53 s on 8 cores.

Model stepping slowed by name lookups
-------------------------------------

The first model looked every parameter up by name at each 10 ps step and ran at
about 2,400 steps a second in Icarus, so 2 us of model time took 83 s. The
values are now copied to plain variables once the file has been read, and the
model runs at about 55,000 steps a second.

Parameter file name not passed on in Icarus
-------------------------------------------

Icarus 13 stops with "Unable to bind variable" when an instance passes a string
parameter on from a parameter of its parent, so a testbench could not hand its
own PARAMS to the model. The model's testbenches give the file name through a
macro (MODEL_PARAMS) instead, which the model takes as a literal.

Compression sweep of the chain needing gmin stepping at every point
-------------------------------------------------------------------

A DC sweep of the differential input of the gain stages, with bias_gen and the
doubler in the deck, fell back to gmin stepping at every point, and 25 points
took 73 s. A slow transient ramp over the same span (240 ns) takes 13 s and gives
875 mVppd of output compression at tt, against 889 from the compression bench.
Without the doubler in that deck the supply current fell to 9.8 mA at slow_hot,
under the 11 mA guard, so the doubler stays in it with its outputs on their wire
loads.

Offset loop with a PMOS input pair
----------------------------------

The first integrator had a pfet_01v8 input pair, for the output level of 0.54 to
0.91 V. At L 4 um that device's threshold is about 1.1 V, so the pair's common
source sat at 1.75 V at tt and its tail had no room at all. The low-threshold
pfet fixed the headroom, but its matching constant is 10.9 mV um against 3.4
for nfet_01v8, and a trial over 20 mismatch samples (offset bench, schematics)
left -5.4 mV in one of them. The pair is now nfet_01v8 in weak inversion, 120 um^2
a side, which still works at the 0.54 V output level of the low-resistor
crossing. Its residual is 1.1 mV sigma and 2.5 mV at worst over the 20 samples.

Offset loop hold that leaked
----------------------------

The first hold switched the integrator's tail off. The PMOS mirror's gate then
decayed only through the diode's own falling current, and its copy kept sourcing
30 to 170 nA into the 3.5 pF for microseconds, so the state moved 16 mV over the
2 us burst of the hold bench. Pulling the mirror gate to vdd stopped the leak but
left it to charge back down through 1 uA after the hold, about a microsecond of
one-sided current. The OTA now keeps its currents in every mode and only its
output branches are switched, to x or to a dummy node at x's level. Over the same
burst the state moves 0.24 mV, 0.6 mV at the output.

Steered branches moving the integrator reference
------------------------------------------------

The steered branches first went to vr, the integrator's own reference. A fully
unbalanced OTA then put up to 1.2 uA into vr, which moved it about 20 mV, and x
follows vr through the 3.5 pF against some 60 fF of its own, so every hold cost
0.3 mV at x. They now go to a second replica node (vd).

Offset loop leaving its fast mode
---------------------------------

The first fast mode added tail current to the integrator. When acquire fell, the
mirror's gate (about 0.45 pF at 0.15 uA a side) followed the new current in about
0.3 us while the N side followed at once, so about 90 fC went onto the capacitor
and the output moved to -10 mV in the first microsecond after ready at slow_hot
(acquisition bench). The tail is now constant, and the N-side device and the
mirror output are each split a quarter to three quarters. The larger parts reach x
only while acquiring, so the loop is four times faster then and nothing inside
the OTA changes when acquire falls. The output now moves under 1 mV at that clock.

Offset loop latched in its hold
-------------------------------

The first window detector compared both outputs with their common average less
90 mV, so a static offset beyond the window held the loop. That made a second
operating point, with the loop held and 120 to 330 mV at the output. The
operating point landed there at slow_hot and slow_cold with the nominal circuit
and in 3 of 20 mismatch samples at tt. Each output is now compared with its own
200 kohm average, so a static offset never holds the loop, and every operating
point that was run lands on the settled loop.

Correction transconductor out of headroom
-----------------------------------------

The transconductor was first an nfet pair with its gates on x and vr. With the
five-transistor integrator those sit at vdd less a PMOS Vgs, 0.55 to 0.71 V, and
the tail sinks were left at 0.02 to 0.12 V, in triode. It is now a
low-threshold PMOS pair whose drain currents reach the far ends through NMOS
mirrors, and its tails keep 0.32 V at slow_hot.

Co-simulated controller running fast
------------------------------------

The wake bench brought the 50 MHz clock into Icarus through an adc_bridge. When
ngspice rejects a time step it repeats it, and d_cosim hands the clock edge to
Icarus again, which cannot go back, so most edges were counted twice. A counter
in a small test deck saw most edges twice, a few tens of ps apart, and the count
changed with the time step. A deck with the wake bench's logic sources and the
landed control logic, at its 500 ps step limit, raised ready at 3.71 us instead
of 5.73 us, so the landed wake run gave the circuit about 3.1 us instead of
5.1 us to start. The acquisition bench found it, because it checks that ready
comes exactly 256 clocks after en. Both benches now take the clock from an XSPICE
oscillator (d_osc), whose edges are digital events and reach Icarus once each.

Hold release sharing charge with the integrator
-----------------------------------------------

The parked branches first waited at vd, a replica of vr, while x sits up to
0.3 V away from vr when the loop holds a large correction. On release their
10 to 15 fF shared charge with the 3.5 pF, about 0.3% of the correction each
time, so repeated strong bursts walked the correction back toward zero. The
review's 14 bursts left -8.9 mV at the output with 330 mV of offset at tt. vd is
now a unity-gain follower of x, and a minimum dummy switch on x, driven against
the steering switches, takes back their channel charge and gate kick. The same
bursts leave the output within 1 mV of its settled residual.
