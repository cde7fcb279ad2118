# Detector readout front end (SKY130)

This IP amplifies the baseband output of a MOS plasma-wave sub-THz power detector for the receiver of a
short-range link chip. The detector drain is biased by an enable-able cascoded PMOS current source, AC coupled
through a 1.5 pF MIM capacitor into an ft-doubler first stage, and amplified by three resistively loaded
differential stages and a source-follower buffer that drives 200 fF on each output. A continuous-time offset
loop senses the output and cancels the chain's untrimmed offset at the far ends of the doubler's coupling
returns, so that the output can be sliced at zero. A constant-gm beta multiplier and a Vgs/R loop bias every
block, and a small SystemVerilog block sequences power-up, the offset loop's acquisition and the detector mode.

```
         vdd
          |
   [det_bias: cascoded PMOS, 3.1 uA]--en_idet
          |                                  ft doubler   1 pF    gain      gain      gain      source
 Vdet--Rch--det--||1.5 pF--gate--[ftd_stage]==||==[gain_stage]==[gain_stage]==[gain_stage]==[sf_buffer]==outp/outn
 (bench model)           |         (Battjes,   50k                                          |    200 fF each
                        10k--vbq    one side)  retp/retn <---[offset_loop: sense, integrate, hold]<--+
                                     ^
            bias_gen (beta multiplier, Vgs/R loop, start-up, en) --> ib_det ib_ftd ib_g1..3 ib_sf ib_ol, vb, vcm
            readout_ctrl (rtl/) --> en, en_idet, ready, acquire
```

The design follows the 130 nm antenna, detector and amplifier receiver of "Silicon plasma-wave transistor
wideband receiver at 300 GHz in 130 nm CMOS" (Section 3) and keeps its ft-doubler input, which halves the
capacitance that the amplifier puts on the detector node. Three things differ from that receiver. There are no
shunt-peaking inductors, because the bandwidth needed here (1 GHz) is well inside what SKY130 devices give
without them. The stages are sized for the ft of SKY130 devices (27 to 40 GHz) rather than of a 130 nm
process. The buffer drives an on-chip 200 fF load instead of a 50 ohm pad.

## How the circuit works

The ft doubler's four devices are nfet_01v8_lvt, 216 um each in 4 um fingers at about 2.7 mA. The kit's
flicker fit for the low-threshold flavour is some 2000 times lower than nfet_01v8's at 100 MHz, so their noise
is thermal. Regular-threshold cascodes at L 0.2 um sit above them, with their gates on vcas, a node fed from vdd
through 46 kohm and held by 11.4 pF, so it sits at vdd for headroom but does not carry supply ripple. The loads
are 102 ohm, and the outputs are AC coupled (1 pF, 50 kohm). The far ends of the two 50 kohm returns are ports
of their own (retp from outp, retn from outn), which the offset loop drives about vcm. The quiet bias node vbq,
which feeds M4, the g23 resistor and the 10 kohm gate resistor, is 33 pF behind 7.4 kohm.

The gain stages are nfet_01v8_lvt pairs (48 um, L 0.16 um) with 240 ohm loads at 2.5 mA, and the buffer has
low-threshold followers at 1.5 mA each, with its output at about 0.77 V. bias_gen gives the gain stages and the
buffer a constant-gm current, so their gains hold over the corners, and gives the doubler, its gate replica and
the detector a Vgs/R current, which moves less with the resistors.

### Offset loop

The gain stages and the buffer have an untrimmed output offset of about 70 mV rms over mismatch samples, as large
as the 45 to 54 mV peak that 2 mVpp at the detector gives, so a slicer at zero would get many samples wrong.
cells/offset_loop.spice cancels it with a continuous-time loop. The buffer outputs reach an integrator through
40 kohm low-passes (about 6 MHz). The integrator is a five-transistor OTA with a regular-threshold NMOS pair in weak
inversion (120 um^2 a side, 1.2 uA of tail), whose offset is the loop's residual, and a 3.5 pF MIM capacitor. A
PMOS transconductor turns the integrator's state into a differential current through 1 kohm at each far end of the
doubler's 50 kohm returns, which the first gain stage sees below the coupling corner. The correction goes in after
the coupling capacitors, so it puts no capacitance on the first gain stage's inputs, and its noise reaches them
only through the 50 kohm against 1 pF. The range is about +-30 mV at the far ends, some +-500 mV at the output.

In its normal bandwidth the loop's closed-loop corner is 6 to 7% of the doubler's output coupling corner, and while
readout_ctrl asserts acquire, from en to the first ready, it is four times faster. The OTA's N-side device and its
mirror output are each split a quarter to three quarters, and acquire only steers the larger parts onto the
integrator. Nothing inside the OTA changes between the two bandwidths, so leaving the fast one moves nothing.

A strong burst clips the output, and the average of a clipped, unbalanced pattern is not its offset. A window
detector compares each output with its own 200 kohm average less about 90 mV and holds the loop while either
output dips about 100 mV below it, which 2 mVpp data never does. The hold steers the OTA's output branches to a
unity-gain follower of the integrator's node, so the capacitor keeps its charge and gets none back on release,
and a stretcher keeps the hold for about 150 ns after the last dip, over the coupling's recovery. A static offset
never holds the loop, because each output is compared with its own average, and acquire overrides the hold. The
loop draws about 80 uA with its reference in bias_gen.

The detector current is a sixteenth of that Vgs/R current, 3.07 uA at tt. The current-driven responsivity goes
as 1/(1 - Id/Isat), and the bench detector's isat is 6.25 uA at its gate bias of 0.4 V, so the design holds
Id/Isat between 0.3 and 0.85. It measures 0.38 to 0.60 over the corners and crossings and 0.45 to 0.52 over 20
mismatch samples. The bench detector's isat follows the square of its overdrive, so with the highest current of
the corners and samples the mode stays in triode (Id/Isat at most 0.85) for gate biases of 0.382 V and up, and
the whole window holds from 0.382 to 0.414 V. A gate-bias DAC that moves the bias further needs a current that
follows it.

## Results

The figures below come from the CI run of commit 92208f0 (`.ci/run` in a fresh clone with an empty HOME), which
ran `signoff run` on every configuration in signoff/ (run folders build/signoff/NAME/spec/BENCH/CORNER). In
signoff/readout.toml and signoff/crossings.toml the ft doubler and the gain stages are simulated from their
extracted layouts (Magic, capacitance only), and the bias, the detector current source, the buffer and the
offset loop as schematics with estimated wire loads and junction areas. signoff/loop.toml simulates every block
from its schematic. The corners are tt (1.8 V, 27 C), slow_hot (ss, 1.71 V, 85 C, resistors high), slow_cold (ss,
1.71 V, 0 C, resistors high) and fast_cold (ff, 1.89 V, 0 C, resistors low).

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Mid-band gain at 100 MHz | 26 dB min | 34.56 | 34.93 | 36.65 | 32.96 | ac |
| -3 dB bandwidth, drawn blocks extracted | 1.0 GHz min | 1.673 | 1.455 | 1.523 | 1.870 | ac |
| Gain peaking | 1.5 dB max | 0.009 | 0.001 | 0.002 | 0.024 | ac |
| Input-referred noise at 100 MHz | 3.5 nV/rtHz max | 2.73 | 3.19 | 2.43 | 2.66 | noise |
| Output 1 dB compression at 200 MHz | 400 mVppd min | 884 | 892 | 747 | 899 | compression |
| Same, 20 mismatch samples at tt | 400 mVppd min | 803 to 945 | | | | compression |
| Total power | 43 mW max | 40.2 | | | | power |
| Start-up, ramps of 10 ns and 10 us, then en off and on twice | 2 us max | 0.99 | 1.18 | 1.09 | 0.84 | startup |
| Link, PRBS-7 at 1 Gb/s, 2 mVpp at the detector, decided at zero | 0 bits | 0 | 0 | 0 | 0 | link |
| Wake-up under the control logic | 0 bits | 0 | | | | wake |
| Id/Isat of the detector current | 0.3 to 0.85 | 0.491 | 0.402 | 0.436 | 0.594 | ac |
| Same, 20 mismatch samples at tt | 0.3 to 0.85 | 0.453 to 0.524 | | | | compression |
| Supply rejection at 10 and 100 MHz, referred to the detector | 40 dB min | 49.5 | 51.8 | 51.4 | 47.2 | psrr |
| Supply current 1 us after en falls | 1 uA max | 0.055 | 0.086 | 0.053 | 0.046 | powerdown |
| Overshoot of the Vgs/R loop's step response | 20% max | 0.62 | 0.76 | 0.59 | 0.59 | bias_loop |
| Model gain against the transistors at 100 MHz | 1 dB max | 0.016 | 0.018 | 0.036 | 0.016 | model |
| Failed checks of the logic bench around the model | 0 | 0 | | | | logic |
| Unknown outputs after reset | 0 | 0 | | | | logic |
| Worst setup slack of the routed control logic | 0 ns min | 11.30 | | | | flow |
| Worst hold slack of the routed control logic | 0 ns min | 0.096 | | | | flow |
| Route violations of the control logic | 0 | 0 | | | | flow |
| Bandwidth, stretch | 1.5 GHz | 1.673 | 1.455 | 1.523 | 1.870 | ac, missed at slow_hot |
| Noise, stretch | 2.5 nV/rtHz | 2.73 | 3.19 | 2.43 | 2.66 | noise, missed at three corners |

Every binding row in this table is met, and the stretch rows gate nothing. The noise stretch is not reached:
at ss, 85 C, 1.71 V and low resistors the 10 kohm gate resistor alone gives about 1.95 nV/rtHz of the 3.41. The noise figure
rests on the kit's flicker model for nfet_01v8_lvt, extrapolated four to five decades to 100 MHz.
`make noise-sensitivity` reruns the noise bench with that fit changed (doc/noise_sensitivity.rst). At ss, 85 C,
1.71 V and low resistors the noise is 3.42 nV/rtHz with the low-threshold flicker noise extrapolated as 1/f from
10 kHz, and 3.92 with nfet_01v8's fit, so the row holds unless the low-threshold devices' flicker power at 100 MHz
is some 78 times the kit's or more. On the schematics alone the bandwidth was 1.897, 1.664, 1.733 and 2.107 GHz
at the four corners (`signoff sim signoff/readout.toml ac --schematic`, recorded at commit 71af49f, before the
offset loop), so extraction cost about 12%.

The offset loop has its own rows in signoff/loop.toml, every block a schematic:

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Bench |
|---|---|---|---|---|---|---|
| Loop corner over the coupling corner, normal bandwidth | 0.1 max | 0.068 | 0.056 | 0.067 | 0.070 | loop |
| Overshoot of the step response, normal / acquiring (%) | 20 max | 0 / 11.1 | 0 / 5.5 | 0 / 9.5 | 0 / 13.3 | loop |
| Residual output offset, 20 mismatch samples at tt | 5 mV max | 0.01 to 2.51 | | | | offset |
| Settling from en to 5 mV, about 300 mV of test offset, worse sign | 3.5 us max | 2.12 | 2.90 | 2.84 | 1.76 | acquisition |
| Largest output offset in the 2 us after ready, samples 1 and 2 | 10 mV max | 2.45 | | | | acquisition |
| Correction's change over 2 us of 50 mVpp with 60% ones, no offset / 300 mV held | 2 mV max | 1.01 / 0.87 | 0.76 / 0.67 | 0.65 / 0.54 | 1.28 / 1.02 | hold |
| Step of the correction as the hold lets go, 300 mV held | 0.5 mV max | 0.24 | 0.19 | 0.23 | 0.27 | hold |
| Link decided at zero, 20 mismatch samples at fast_cold | 0 bits | | | | 0 | link |
| Recovery after a 50 mVpp unipolar burst | 250 ns max | 127 | 185 | 185 | 109 | burst |

The untrimmed offset that the loop cancels spans -140.8 to +104.4 mV over the 20 samples at tt (69 mV rms), and
sample 1 has the largest, so the ready_offset row runs samples 1 and 2.

signoff/crossings.toml holds the crossings of the specification's ranges that the locked corners leave out, with
the drawn blocks extracted as above:

| Row | Limit | ss, 85 C, 1.71 V, R low | ss, 0 C, 1.71 V, R low | ff, 85 C, 1.71 V, R low | ff, 85 C, 1.71 V, R high |
|---|---|---|---|---|---|
| Gain (dB) | 26 min | 32.02 | 33.55 | 30.55 | 32.80 |
| Peaking (dB) | 1.5 max | 0.024 | 0.028 | 0.020 | 0.001 |
| Noise (nV/rtHz) | 3.5 max | 3.41 | 2.71 | 3.40 | 3.23 |
| op1db (mVppd) | 400 min | 1136 | 927 | 1018 | 826 |
| Id/Isat | 0.3 to 0.85 | 0.566 | 0.604 | 0.536 | 0.382 |
| Supply rejection (dB) | 40 min | 47.7 | 47.9 | 47.5 | 51.1 |
| Start-up (us) | 2 max | 0.87 to 1.15 over the four | | | |

Each block's own bench, and the offset loop's corner and step bench, was also run once at every crossing
(`make crossings` at commit 6a21076, schematics), and doc/crossings.rst holds those figures. The mismatch, the
link and the wake were not run at the crossings.

The drawn blocks have their own configurations, each with one row on the block alone:

| Configuration | Row | Limit | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|---|
| signoff/ftd_stage.toml | doubler input capacitance (fF) | 225 max | 217.0 | 213.4 | 215.6 | 219.8 |
| signoff/gain_stage.toml | stage bandwidth into the next stage (GHz) | 4.0 min | 5.73 | 4.54 | 4.88 | 7.13 |

Both pass DRC (KLayout and Magic), LVS and extraction with SIGNOFF PASS, and the planted layout fault in the gain
stage is caught by LVS. The plan's first-cut target of 125 fF for the doubler's input capacitance was given up
for noise, as doc/failures.rst explains.

The CI run took 25 min 42 s on 8 cores (`make test` 1538 s, 10,140 CPU-s in all), with the five configurations
running side by side, and every configuration gave SIGNOFF PASS: readout with its four planted faults caught
(no_bias_startup, buffer_from_second_stage, ready_early_after_mode_change, acquire_held_after_ready), loop with its two
(held_startup_counter, offset_loop_wrong_sign), and gain_stage with its layout fault. signoff/pending is empty.
The model row compares the real-number model with the same transistor chain, the logic rows come from Icarus and
the flow rows from the routed control logic at the flow's own slow and fast corners. doc/datasheet.rst gives
the same rows with their margins.

### Bit checker

The link and wake benches hand their output to scripts/bits.py, which decides every counted bit at zero
differential output, as a slicer does. It finds the chain's latency once, by correlating the output with the
counted bits, and samples each bit at the middle of its bit time plus that latency. A bit is wrong when the
sample is not beyond a quarter of the swing that 26 dB would give on the correct side of zero (9.98 mV for
2 mVpp at the detector), or when ready is low there. The mean of the counted samples is printed but decides
nothing. For example, a clean 40 mVpp eye gets every zero wrong with +15 mV of offset and every one wrong
with -15 mV.

The wake and acquisition benches co-simulate readout_ctrl in Icarus through d_cosim, with the 50 MHz clock from an
XSPICE oscillator (d_osc), because a clock brought in through an adc_bridge reaches Icarus twice at most edges
(doc/failures.rst). The acquisition bench prints no figure unless ready comes 256 clocks after en.

The link, wake and burst figures above come from this checker. The link and wake benches run without mismatch;
the link_mismatch row of signoff/loop.toml runs the link bench in 20 mismatch samples at fast_cold, where the eye
is smallest, so the residual offset after the loop is in those figures.

### Burst recovery

The burst bench (benches/burst.spice, current-driven mode) sends 100 bits of a 50 mVpp unipolar burst at
1 Gb/s, PRBS-7 bits as 0 and +50 mV at the detector's open circuit, so that the burst rides on its own mean of
about 25 mV. The same PRBS-7 stream then goes on as 400 bits of 2 mVpp data (+-1 mV). Both come from one
pattern file, benches/burst_pattern.spice, written by scripts/prbs.py (`make benches/burst_pattern.spice`).
The input network's spike comes back from the doubler's output coupling as a long undershoot and overshoot of
the output's baseline, and data bits are wrong until it has decayed below the eye. scripts/burst.py decides
every data bit at zero with the margin of scripts/bits.py and prints recovery_ns, the time from the end of the
burst to the end of the last wrong data bit, both at the source. It takes the latency from the last 127 bits,
and if any of those is wrong it prints no figure, because the record then does not show the recovery.

The row is in signoff/loop.toml, on the schematics, because an extracted run took 4 min 25 s of CPU, and its
figures are in the offset loop's table under Results. With the drawn
blocks extracted and before the offset loop, `signoff sim signoff/readout.toml burst --corner tt` gave 133 ns at
commit e1eea10, and 135 ns with the loop at 4c0b531.

## Model

model/readout_model.sv is a real-number SystemVerilog model of the detector and the chain for Icarus,
stepped every 10 ps. It carries the bench detector's equations, the loading by the readout's input
impedance, the input and interstage high-pass corners, one gain and pole per block, seeded input noise,
a tanh limit and the bias start-up, with every value read from a parameter file. The model bench
(`signoff sim signoff/readout.toml model --corner tt`, scripts/model_bench.py) writes that file from block
runs at the corner, then compares the model's gain at 100 MHz and its long-pulse droop with the
transistor chain's. `make model-params` copies the typical-corner file to tests/cases/readout_model_tt.params,
and `make model-ber` and `make model-eye` write the model's bit errors and eye to doc/. doc/model.rst
describes the model, its parameter file and the bench's figures at the four corners.

## Sign-off

`signoff` is the project's sign-off command, installed on the machine and needed by the tests. It runs the
benches at every corner and mismatch sample, checks the drawn blocks' DRC, LVS and extraction, and holds each
figure to the specification. Only a last line of SIGNOFF PASS is signed off. While signoff/pending lists open
rows, the verdict is SIGNOFF OPEN at best.

```
make            # typical-corner characterisation of the whole circuit, with its table
make test       # layouts, control-logic test, unit tests, then signoff run on each configuration, side by side
make crossings  # each block's own bench at the four crossings, written to doc/crossings.rst
make plots      # pictures of the drawn blocks in doc/
make datasheet-plots  # signoff sim runs for the datasheet, plotted into doc/plots/
make noise-sensitivity  # the noise bench with other flicker fits, written to doc/noise_sensitivity.rst
.ci/run         # what CI runs: installs what the tests use, then make test
```

`signoff sim signoff/readout.toml BENCH --corner tt` runs one bench at one corner while designing. The op bench
lists every signal device's operating point and margin above Vdsat and the doubler's load drop, and must run
with `--schematic`, because extraction renumbers devices. signoff/crossings.toml carries it too, for the
crossings. The block benches are tb_det_bias, tb_ftd_stage, tb_gain_stage, tb_sf_buffer and
tb_bias_gen, and the offset loop's are in signoff/loop.toml: loop (corner and step response), offset (residual
and the offset it cancels), acquisition (power-up under the co-simulated logic), hold (a strong unbalanced burst),
window (where the hold engages, for the datasheet) and burst (recovery after a strong burst). The
configurations are:

| Configuration | Netlists | What it judges |
|---|---|---|
| signoff/readout.toml | ftd_stage and gain_stage extracted, the rest schematics | every locked row of the specification, the detector current, supply rejection, power-down, the Vgs/R loop |
| signoff/crossings.toml | as readout | the rows that the crossings of the ranges need |
| signoff/loop.toml | schematics | the offset loop, the link in mismatch samples, the burst recovery |
| signoff/ftd_stage.toml, signoff/gain_stage.toml | drawn | DRC, LVS, extraction and one row each |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | input | 1.8 V CMOS, powers the bias and every stage |
| en_idet | input | 1.8 V CMOS, about 3.1 uA into the detector drain (current-driven mode) when high |
| acquire | input | 1.8 V CMOS, the offset loop's fast bandwidth, with its hold overridden, when high |
| det | analog | detector drain |
| outp, outn | output | differential output, 200 fF load each, common mode 0.54 to 0.91 V over the corners and crossings |

readout_ctrl (rtl/readout_ctrl.sv) drives en, en_idet and acquire from clk (50 MHz), rst_n, cfg_enable and
cfg_mode, and raises ready 256 clocks (5.12 us) after en, or 16 clocks after any change of en_idet. acquire is
high from en until the first ready.

## Control logic

readout_ctrl sequences power-up and the detector mode. It resets with every output low. When cfg_enable rises,
en is asserted on the next clock and a start wait of 240 clocks (4.8 us) lets the bias and the input network
settle. At the end of that wait en_idet takes cfg_mode, and ready rises 16 clocks (320 ns) later, 256 clocks
after en, once the input coupling has settled.

acquire is asserted on the same clock as en and cleared on the clock on which ready first rises. It drives the
offset loop's acquire input, which raises the loop's bandwidth and overrides its strong-signal hold until the
first ready, so that the loop settles from power-up inside the start wait.

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 MHz |
| rst_n | input | active low, asserted asynchronously, released through a two-stage synchroniser |
| cfg_enable | input | synchronous to clk, powers the front end when high |
| cfg_mode | input | synchronous to clk, 1 selects the current-driven mode |
| en | output | to the front end's en |
| en_idet | output | to the front end's en_idet |
| ready | output | high while the output carries data in the selected mode |
| acquire | output | high from en until ready first rises, to the offset loop's fast-acquire input |

A change of cfg_mode while ready is high drops ready, switches en_idet on the same clock and raises ready 16
clocks later. A change during the 16-clock wait switches en_idet again and restarts the count, and cfg_mode is
not looked at during the start wait. Mode changes after the first ready leave acquire low. Dropping
cfg_enable clears ready, en_idet and acquire on the next clock and en one clock after that, so en_idet and
acquire are never high while en is low.

### Logic bench and reset test

The logic bench (`make logic`, or `signoff sim signoff/readout.toml logic --corner tt`) runs tb/run_logic.sh,
which builds three Icarus benches and prints `failures` (their failed checks together) and `unknown_outputs`.
The rules of the sequence sit in tb/readout_rules.sv and are checked at every clock in all three. ready must
never rise within 144 clocks of en, within 16 clocks of an en_idet edge or while en is low, and must rise with
en_idet equal to cfg_mode as soon as both waits are over. en_idet must stay low while en is low, may follow
cfg_mode only after the start wait, and must be low one clock after cfg_enable is. en must follow cfg_enable
within two clocks either way. acquire must rise on the clock on which en rises and on no other, must fall
exactly on the clock on which ready first rises (or one clock after cfg_enable falls), and must be low
whenever en is low or ready is high, so it cannot rise again until en has fallen and risen.

| Bench | What it does |
|---|---|
| tb/readout_tb.sv | readout_ctrl drives the real-number model (model/readout_model.sv with tests/cases/readout_model_tt.params). PRBS-7 at 1 Gb/s, with the incident amplitude set so that the detector's open-circuit swing is 2 mVpp in either mode. Power-up in open-drain mode, a change to current-driven mode, a second change at every clock of the 16-clock wait, power-down, power-up with cfg_mode changing at every clock of the start wait, a change back and power-down |
| tb/readout_sweep_tb.sv | readout_ctrl alone. One cfg_mode change at every clock of the start wait and of the 16-clock wait, from either mode, a second change at every clock of a running 16-clock wait, and cfg_enable dropped at every clock of both waits. ready must rise exactly when due, with acquire high until then on a start-up and low on a later change |
| tb/readout_reset_tb.sv | Reset from unknown registers, with the clock held until the first reset so that no edge meets the unknown state, a reset shorter than a clock, a reset while running, a release with cfg_enable high and a release on a clock edge. Every output is sampled at every clock while reset is held and after its release, and each unknown one counts |

The bench around the model slices every bit that is sent and sampled while ready is high, at the middle of the
bit plus the chain's delay (the sum of the model's five pole time constants and half an edge, 0.17 ns with
the typical parameters). A bit is wrong when it is not beyond a quarter of the swing that 26 dB would give, on the
correct side of zero as in scripts/bits.py, and each wrong bit counts as a failed check. The window's mean is
printed only. The tests' stand-in for the model (tests/cases/logic_model_stub.sv) takes its 200 ns running average
off the open-circuit voltage, as the chain's couplings do, because the incident signal is unipolar. The incident amplitude is computed from the
parameter file the way benches/detector.spice and the model compute the responsivity, and is scaled by
(1 - Id/Isat) while en_idet is high to cancel the higher responsivity of the current-driven mode.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Failed checks of the logic bench | 0 max | 0 | logic |
| Unknown outputs after reset | 0 max | 0 | logic |

These come from the CI run of commit 3a47717 (`signoff run signoff/readout.toml`). There the bench around the
model took 51 s and counted 2080 bits, none wrong. With acquire added, `signoff sim signoff/readout.toml logic
--corner tt` on commit 777b1c0 gave the same two figures and the same 2080 bits in 59 s, with at least 16.76 mV
of margin. An earlier `signoff sim signoff/readout.toml logic --corner tt`
with the same model and parameter file showed at least 16 mV of margin over the 9.98 mV threshold. In a shorter run of the first three windows, moving the slicing point 0.2 ns either way
left every bit right, and moving it 0.4 ns later gave one wrong bit in two of them. The planted fault
tests/faults/ready_early_after_mode_change.patch, which raises ready one clock early after a mode change in the
running state, gives 15 failed checks (7 in the bench around the model, 8 in the sweep), though every bit is
still right, because the model's chain has settled by then. tests/faults/acquire_held_after_ready.patch clears
acquire only when the machine next leaves the running state, so acquire stays high with ready. It gives 1072
failed checks (24 in the bench around the model, 1036 in the sweep, 12 in the reset test), and the early-ready
fault still gives 15. Both counts come from `sh tb/run_logic.sh` in a copy of commit 777b1c0 with the patch
applied.

The per-clock sweep of the start wait runs without the model, because each start-up is 5.1 us of model time at
10 ps steps (about 11 s in Icarus), and 516 of them would take over an hour and a half. The model run still
covers every clock of the start wait, with cfg_mode changing on each of them, and every clock of the 16-clock
wait with data checked after each.

### Flow

flow/run.sh runs the stock OpenROAD flow ($FLOW_HOME) on readout_ctrl for sky130hd, in a fresh WORK_HOME
($SIGNOFF_DIR/flow under signoff, otherwise build/flow), on 2 cores (FLOW_CORES). flow/config.mk sets the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, 0.1 ns setup and hold margins, the slang
front end and a 70 by 70 um die, because the power stripes are 27 um apart. flow/readout_ctrl.sdc has the
50 MHz clock, 0.2 ns of uncertainty and the 5% derate. cfg_enable and cfg_mode come from registers on the same
clock elsewhere on the chip, so they get 6 ns of input delay at most and 0.5 ns at least, and the outputs get
6 ns of output delay. rst_n is a false path, because it enters through the synchroniser.

scripts/flow_figures.py reads the worst slack at each corner from flow/corner_slack.tcl's report, checks it
against 6_report.json, and takes the route violations from the router's log, checked against 5_route_drc.rpt.
A missing or unreadable report gives no figure.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Setup slack, worst of slow and fast | 0 ns min | 11.30 | flow |
| Hold slack, worst of slow and fast | 0 ns min | 0.096 | flow |
| Route violations | 0 max | 0 | flow |

These come from `signoff sim signoff/readout.toml flow --corner tt` on commit 777b1c0, with acquire, which took
3 min 37 s (3 min 49 s of CPU) on 2 cores. The worst setup path is at the slow corner (13.00 ns at the fast one)
and the worst hold path at the fast corner (0.56 ns at the slow one). The synthesised block has 98 cells
(1010 um^2). Before acquire, commit 6b6ef17 and the CI run of commit 3a47717 gave 11.49 ns, 0.095 ns and
no violations with 93 cells (1020 um^2).

## Drawn blocks

The ft doubler and the gain stage are drawn with klayout.db by layout/ftd_stage.py and layout/gain_stage.py,
which read their device sizes from the schematics and refuse sizes that their floorplans cannot draw.
layout/devices.py holds the layer table and the device primitives (NMOS finger rows, poly resistors, the MIM
capacitor, the NMOS gate capacitor, p-tap rings and via stacks). `make gds` writes build/gds/CELL.gds with the
Python named by PYTHON_EXE (default /opt/eda/bin/python), which must have the klayout module.

![ftd_stage layout](doc/ftd_stage_layout.png)

In the doubler, M1 to M4 are two rows of 108 fingers with dummies at the ends. The second row is the first turned
half round and moved three fingers, so all four devices share one centroid, and M1's fingers line up across the
gap so that both rows share one row of input heads. The cascodes are eight groups in a common-centroid order, the
loads a cross-coupled quad of series halves, and the tails three rows of ABBA finger pairs with the diode at
their centre. Neither the kit's res_generic_po model nor the extraction has the loads' end resistance, so each
head carries six contact rows. More rows would not lower it, because the poly between rows keeps the current in
the first few. The MIMs sit above a vdd rail with their bottom plates on the doubler side, and the two 50 kohm
returns end on separate met2 lines along the top edge (retn on the left, retp on the right). The gate capacitors
fill a column of 28 um fingers away from the signal path. The block is 17,728 um^2, about 60% of it capacitors.

![gain_stage layout](doc/gain_stage_layout.png)

In the gain stage, the input pair is one row of 16 fingers ordered ABBA ABBA with a dummy at each end, the loads
are a cross-coupled quad of series halves, and the tail's 20 um fingers sit on each side of the pair with the
8 um diode under it. The block is 1549 um^2.

Magic extracts capacitance only, so the extracted figures leave out wire and contact resistance. Each finger
is a device in the extracted netlist, which is why the tails, cascodes and gate capacitors use wide fingers.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level readout.spice with wire loads |
| layout/ | klayout.db drawings of the drawn blocks and their device primitives |
| benches/ | ngspice decks: whole-circuit benches, block benches, the detector model |
| scripts/ | measurements (bit checker, burst recovery, compression fit, settling, noise contributors, noise sensitivity, flow figures), the model bench and its long records, the PRBS generator, the crossings report, the datasheet table and plots, and the layout picture |
| model/ | real-number model of the detector and chain |
| rtl/, tb/ | control logic, its sequence test, the logic bench around the model, the reset test and the model's Icarus benches |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the control logic |
| signoff/ | sign-off configurations, the locked limits copy, the pending list |
| tests/ | unit tests of the scripts and of the detector model, test decks in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its row table and plots, model description and long model records, design review, failure notes, crossings report, layout pictures |
