Detector readout front end, SKY130
==================================

The readout amplifies the baseband voltage of a MOS plasma-wave sub-THz power
detector to a differential output that drives 200 fF on each pin. It is meant
for the receiver of a short-range link chip, where a limiting amplifier will
follow it. It gives 32.96 to 36.65 dB of gain from the detector's open-circuit voltage
to the output, loading included, and 1.46 to 1.87 GHz of bandwidth with its
drawn blocks extracted, for 40.2 mW at 1.8 V and 27 C.

The detector drain is biased by an enable-able cascoded PMOS current source
and coupled through a 1.5 pF MIM capacitor into an ft-doubler first stage, whose
gate is biased through 10 kohm. Three resistively loaded differential stages
and a source-follower buffer follow. An offset loop senses the output and
cancels the chain's untrimmed offset, so that the output can be sliced at zero.
A constant-gm beta multiplier and a Vgs/R loop bias every block, and a small
control block (readout_ctrl) sequences power-up, the offset loop's acquisition
and the detector mode.

::

         vdd
          |
   [det_bias: cascoded PMOS, 3.1 uA]--en_idet
          |                                  ft doubler   1 pF    gain      gain      gain      source
   Vs--Rch--det--||1.5 pF--gate--[ftd_stage]==||==[gain_stage]==[gain_stage]==[gain_stage]==[sf_buffer]==outp/outn
   (detector)            |                     50k                                          |    200 fF each
                        10k--vbq         retp/retn <---[offset_loop: sense, integrate, hold]<--+
            bias_gen (beta multiplier, Vgs/R loop, start-up, en) --> every block
            readout_ctrl --> en, en_idet, ready, acquire

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V, 0 to 85 C
   * - det
     - analog
     - Detector drain. The 1.5 pF coupling capacitor's bottom plate sits on it.
   * - outp, outn
     - output
     - Differential output for 200 fF per pin. Common mode 0.77 V at tt,
       0.54 to 0.91 V over the corners and crossings.
   * - en
     - input
     - 1.8 V CMOS. Powers the bias and every stage.
   * - en_idet
     - input
     - 1.8 V CMOS. Turns on the detector current (current-driven mode).
   * - acquire
     - input
     - 1.8 V CMOS. Puts the offset loop in its fast bandwidth and overrides
       its hold. readout_ctrl drives it.
   * - clk
     - input (logic)
     - 50 MHz clock of readout_ctrl
   * - rst_n
     - input (logic)
     - Active-low reset, asynchronous on assertion, released on the clock
   * - cfg_enable, cfg_mode
     - input (logic)
     - Power the readout up, and choose the mode (1 is current-driven).
       Both are synchronous to clk.
   * - ready
     - output (logic)
     - High while the output carries valid data
   * - acquire
     - output (logic)
     - High from en until ready first rises, to the front end's acquire

Modes and control sequence
--------------------------

The detector works in one of two modes. In the open-drain mode (en_idet low)
no current flows in the channel, and the responsivity is d ln(gch)/dVg of the
channel. In the current-driven mode (en_idet high) the readout drives
3.07 uA into the drain, which divides that responsivity by
(1 - Id/Isat). With the bench detector at a gate bias of 0.4 V, where Id/Isat
is 0.49 at tt, this is about twice the open-drain figure. With en low the readout is powered down
(supply current under *Supply rejection and power-down* below).

readout_ctrl resets with en, en_idet, ready and acquire low. When cfg_enable rises it
asserts en and waits 240 clocks (4.8 us) for the bias and the input network to
settle. It then sets en_idet to cfg_mode, waits 16 clocks (320 ns) for the input
coupling to settle, and raises ready. A change of cfg_mode while running drops
ready, switches en_idet, and raises ready again 16 clocks later. A change
during that wait restarts it, so ready always rises with en_idet equal to
cfg_mode. acquire is high from en until the clock on which ready first rises,
and later mode changes leave it low. When cfg_enable falls, ready drops on the
next clock, en_idet and acquire with it, and en one clock later.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Event
     - ready high after
     - Note
   * - cfg_enable rises
     - 256 clocks (5.12 us)
     - start-up of 2 us at most, then the input network
   * - cfg_mode changes while running
     - 16 clocks (320 ns)
     - the detector current settles through the input high-pass
   * - cfg_enable falls
     - low on the next clock
     - en falls one clock after en_idet

Offset cancellation
-------------------

The gain stages and the buffer leave an untrimmed output offset of about
70 mV rms over mismatch samples, as large as the 45 to 54 mV peak that 2 mVpp at
the detector gives. The offset loop (offset_loop) integrates the output, through
a 6 MHz low-pass, onto a 3.5 pF capacitor, and a transconductor turns the
integrator's state into a differential current through 1 kohm at each far end
of the doubler's 50 kohm coupling returns. Below the coupling corner the first
gain stage sees that voltage, so the correction puts no capacitance on the
signal path and its noise is filtered by the 50 kohm against 1 pF. The range is
about +-30 mV at the far ends, some +-500 mV at the output.

In its normal bandwidth the loop is a first-order high-pass at 6 to 7% of the
doubler's output coupling corner, 125 to 255 kHz over the corners. While acquire
is high it is four times faster, which readout_ctrl uses from en to the first
ready. The loop holds while either output dips more than about 100 mV below its
own average, for example under a strong burst whose clipped average is not the
offset, and for about 150 ns after it. With PRBS-7 data ramped in amplitude
(window bench, ``signoff sim signoff/loop.toml window`` at each corner, commit
b8a89cd, schematics) the hold engages at 10.4, 9.7, 6.3 and 13.7 mVpp at the
detector at tt, slow_hot, slow_cold and fast_cold, where the output's peaks span
490 to 700 mVppd, below the 1 dB compression point but not far below it. It
never engages for 2 mVpp. A static offset never holds the loop, and acquire
overrides the hold.

The rows below come from ``signoff run signoff/loop.toml`` in the CI run named
in the next section. That configuration simulates every block from its
schematic with estimated wire loads, because a transient of the whole circuit
with the two drawn blocks extracted takes about 16 times as long.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 10

   * - Row
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Loop corner over the coupling corner, normal bandwidth
     - 0.1 max
     - 0.068
     - 0.056
     - 0.067
     - 0.070
   * - Overshoot of the step response, normal / acquiring (%)
     - 20 max
     - 0 / 11.1
     - 0 / 5.5
     - 0 / 9.5
     - 0 / 13.3
   * - Settling from en to 5 mV with about 300 mV of offset, worse sign (us)
     - 3.5 max
     - 2.12
     - 2.90
     - 2.84
     - 1.76
   * - Change of the correction over 2 us of a 50 mVpp burst with 60% ones,
       at the output, no offset / 300 mV held (mV)
     - 2 max
     - 1.01 / 0.87
     - 0.76 / 0.67
     - 0.65 / 0.54
     - 1.28 / 1.02
   * - Step of the correction as the hold lets go, 300 mV held (mV)
     - 0.5 max
     - 0.24
     - 0.19
     - 0.23
     - 0.27
   * - Recovery after a 50 mVpp unipolar burst (ns)
     - 250 max
     - 127
     - 185
     - 185
     - 109

Over 20 mismatch samples at tt the residual output offset is 0.01 to 2.51 mV (5
mV max), where the untrimmed offset that the loop cancels spans -140.8 to +104.4
mV. Sample 1 has the largest untrimmed offset, and in the 2 us after ready rises
from a power-up under the co-simulated logic its output offset is 2.45 mV at
most (10 mV max), 0.51 mV in sample 2. The link at fast_cold, where the eye is
smallest, gets every bit right in all 20 samples, decided at zero. The loop's
phase margin, from its loop gain round the far ends, is 79 to 81 degrees in the
normal bandwidth and 54 to 60 degrees while acquiring. At the four crossings its
corner is 3.9 to 5.2% of the coupling corner with 81 to 83 degrees
(doc/crossings.rst, ``make crossings`` at commit 6a21076, schematics). At commit
b8a89cd, before the hold's follower was added, it drew about 78 uA with its
reference, 0.14 mW at tt. Its current is counted in the power row. Against the
landing before it, the loop and the doubler's wider load contacts together moved
the gain at 100 MHz by -0.01 dB, the bandwidth by 0.2% at most and the noise by
under 0.01 nV/rtHz.

Performance
-----------

Every row below comes from ``signoff run signoff/readout.toml`` in the CI run of
commit 92208f0 (``.ci/run`` in a fresh clone), run folders
build/signoff/readout/spec/BENCH/CORNER. The transistor rows are simulated with
ftd_stage and gain_stage extracted from their layouts (Magic, capacitance only)
and det_bias, sf_buffer, bias_gen and offset_loop as schematics with estimated
wire loads and junction areas. The model row compares the real-number model with
that same transistor chain, the logic rows come from Icarus, and the flow rows
from the routed control logic. The corners are tt (1.8 V, 27 C), slow_hot (ss,
1.71 V, 85 C, resistors and capacitors high), slow_cold (ss, 1.71 V, 0 C, high)
and fast_cold (ff, 1.89 V, 0 C, low). Margins are in the row's unit and positive
when the row is met. Stretch rows are printed and gate nothing. The table is
written by scripts/datasheet_table.py from the run's values.csv.

The crossings of the ranges that these corners leave out (ss at 85 C and at
0 C with low resistors, and ff at 85 C and 1.71 V with low and with high
resistors) are run by
``signoff run signoff/crossings.toml`` in the same CI run. There the gain is
30.6 dB at least, the noise 3.41 nV/rtHz at most and op1db 826 mVppd at least.
The drawn blocks have their own rows: the doubler's input capacitance is
213.4 to 219.8 fF (225 fF max) and the gain stage's bandwidth into the next stage
4.54 to 7.13 GHz (4 GHz min), both extracted.

.. include:: datasheet_rows.rst

Main curves
-----------

Each plot names the run that made it. They come from ``make datasheet-plots``,
which ran ``signoff sim`` on the benches at commit b8c6e04, before the offset
loop was added, with ftd_stage and gain_stage extracted from their layouts and
the other blocks as schematics, and they have not been made again since. The
bandwidths, the noise and op1db in them are within 0.6% of the CI run's above,
and the start-up times within 0.04 us. The link eye is drawn about its mean.

.. figure:: plots/gain.png

   Gain from the detector's open-circuit voltage to the output at the four
   corners (ac bench). The low-frequency corner is the input coupling.

.. figure:: plots/noise.png

   Input-referred noise density at tt and slow_hot (noise bench, Rch noiseless).

.. figure:: plots/compression.png

   Output against input amplitude at 200 MHz at tt (compression bench).

.. figure:: plots/startup.png

   Supply current after a fast and a slow supply ramp at tt (startup bench).

.. figure:: plots/link_eye.png

   Output eye of the link bench at tt, PRBS-7 at 1 Gb/s with 2 mVpp at the
   detector.

.. figure:: model_eye.png

   Eye of the real-number model at tt against the longest run of equal bits
   (``make model-eye``, model).

.. figure:: ftd_stage_layout.png

   ft doubler layout (17,728 um^2).

.. figure:: gain_stage_layout.png

   Gain stage layout (1549 um^2).

What the user must know
-----------------------

*Low-frequency corners and run length.* The readout is AC coupled twice. The
input coupling (1.5 pF against the gate network) has its corner at 7.6 to 12.1
MHz and the doubler's output coupling (1 pF against 50 kohm) at 2.3 to 3.5 MHz,
from the model bench's block runs over the four corners. The offset loop adds a
high-pass of its own at 125 to 255 kHz, a tenth of the output coupling's corner
or less. A run of equal bits therefore droops. After a transition, 32 equal bits
at 1 Gb/s lose 93.6 to 106.9% of the output step in the transistor chain (more
than 100% means that the output undershoots), and the model loses 0.9 to 1.7
points more. With the model at tt and no noise the eye stays open by the link
bench's measure for runs of up to 15 equal bits and closes at 24
(doc/model_eye.rst). The link row is met at every corner with PRBS-7, whose
longest run is 7 bits. The link chip must use a DC-balanced line code. Over
PRBS-15 at 2 mVpp the model at tt received 1 bit of 32,267 wrong, at 1 mVpp 70
(doc/model_ber.rst).

*Strong bursts.* A 50 mVpp unipolar burst of 100 ns at 1 Gb/s shifts the
output's baseline through both couplings, and 2 mVpp data that follows it,
decided at zero, is received wrong for the recovery times in the table under
Offset cancellation (burst_recovery row, 250 ns max). The offset loop holds
through such a burst and for about 150 ns after it.

*Moderate unbalanced data.* Below the hold window the loop integrates what it
sees. Balanced data moves it very little, but data with 60% ones at 8 to
13 mVpp is compressed enough that its average moves the correction by 1.8 to
5.3 mV over 2 us, and leaves up to 3.5 mV of extra output offset for some
300 ns after the data (decks of the review of the loop, outside the repository,
schematics). At those amplitudes the eye is many times that offset.

*Acquisition.* The loop acquires in its fast bandwidth only from en to the
first ready. A mode change while running keeps the normal bandwidth, and its
transient dies within the 16-clock wait. Dropping and raising en resets the
integrator and acquires again.

*Detector current.* The current-driven mode takes 2.51 to 3.71 uA over the
corners, a sixteenth of the Vgs/R current of bias_gen, so Id/Isat of the bench
detector at its gate bias of 0.4 V is 0.402 to 0.594 over the corners, 0.382 to
0.604 over the crossings and 0.453 to 0.524 over 20 mismatch samples. The
current-driven responsivity goes as 1/(1 - Id/Isat), so it spreads with that
ratio. With the highest current the detector stays in triode for gate biases of
0.382 V and up, and the whole window of 0.3 to 0.85 holds from 0.382 to 0.414 V.
A gate-bias DAC that moves the bias further needs a current that follows it.

*Supply rejection and power-down.* Supply rejection at 10 and 100 MHz, referred
to the detector's open-circuit voltage, is 47.2 to 51.8 dB (psrr bench). The
supply current 1 us after en falls is 0.046 to 0.086 uA (powerdown bench, CI run
of 92208f0). Start-up takes 0.83 to 1.18 us after the supply ramps or en rises,
inside the 4.8 us that readout_ctrl waits.

*Noise.* The input-referred noise of 2.43 to 3.19 nV/rtHz rests on the
kit's flicker model for nfet_01v8_lvt, whose fit is extrapolated four to five
decades to 100 MHz and reads about 2000 times lower than nfet_01v8's there. The
10 kohm gate-bias resistor alone gives about 1.95 nV/rtHz of the 3.41 at the
worst crossing, so the 2.5 nV/rtHz stretch is out of reach with that resistor.
A sensitivity run (``make noise-sensitivity`` at commit 546e662,
doc/noise_sensitivity.rst) gives 2.73 to 3.32 nV/rtHz at tt and 3.41 to 3.92 at
ss, 85 C, 1.71 V with low resistors, from the kit's fit to nfet_01v8's fit in
the low-threshold devices, and 3.42 there with their flicker noise extrapolated
as 1/f from 10 kHz. The noise row therefore holds unless that flicker power
at 100 MHz is some 78 times the kit's fit or more.
ngspice's devices are silent in transient, so the link and model bit errors
include noise only where the model adds it.

*Offset.* There is no trim. The offset loop cancels the untrimmed offset of
the gain stages and the buffer, with the residual and the link in mismatch
samples given under Offset cancellation. The link and wake benches decide every
bit at zero differential output, as a slicer does.

What changed against the 130 nm receiver
----------------------------------------

The design follows the antenna, detector and amplifier receiver of "Silicon
plasma-wave transistor wideband receiver at 300 GHz in 130 nm CMOS" (Section 3)
and keeps its ft-doubler input, which halves the capacitance that the
amplifier puts on the detector node and so raises the input pole. Three things
differ.

* There are no shunt-peaking inductors. The 1 GHz needed here is well inside
  what SKY130 devices give with plain resistive loads, and inductors would cost
  area and coupling for bandwidth that the link does not use.
* The stages are sized for the ft of SKY130 devices at their operating
  points (27 to 40 GHz), and the design stays well within it. Each stage gives
  about 9 to 10 dB with its pole at 4 to 11 GHz, which leaves 1.46 to 1.87 GHz
  for the whole chain.
* The buffer drives an on-chip load of 200 fF, the limiting amplifier's input,
  rather than a 50 ohm pad. A source follower at 1.5 mA per side is enough, and
  the power that a 50 ohm driver would take is saved.

The real-number model
---------------------

model/readout_model.sv is a real-number SystemVerilog model of the bench
detector and the chain for the link chip's simulations, stepped every 10 ps in
Icarus (``iverilog -g2012``). It takes the incident amplitude, en and en_idet,
and gives outp and outn. The detector follows the open-drain and current-driven
responsivity equations with the loading by the readout's input impedance, each
block is a gain and a pole, the two couplings are high-pass poles, the noise is
a seeded Gaussian at the measured density and the output limit a tanh fitted to
the measured compression. Every value comes from a parameter file that the model
bench (``signoff sim signoff/readout.toml model --corner CORNER``) writes from
block runs at that corner. doc/model.rst describes the model, its parameters and
its long records.

The model does not carry the offset loop or its high-pass. The model's gain at
100 MHz agrees with the transistor chain's within 0.036 dB over the four
corners (model_gain row, 1 dB max, CI run of 92208f0). A slip in the
top-level wiring that the block runs cannot see (the buffer fed from the second
gain stage) gives an error of 8.9 dB at tt, and the sign-off run's planted fault
shows that the row catches it.
