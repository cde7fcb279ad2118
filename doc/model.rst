Real-number model
=================

model/readout_model.sv models the bench detector and the whole chain in
SystemVerilog real arithmetic for Icarus (``iverilog -g2012``). It takes one step
every 10 ps and reads every value from a parameter file, which the model bench
writes from block runs at one corner. We use it for runs that are far too long
for the transistors, such as bit error counts over PRBS-15 and eyes against run
length, and the logic bench simulates the control logic around it.

Signal path
-----------

Each step goes through the chain in order:

#. The bench detector's open-circuit voltage is the incident amplitude times the
   open-drain responsivity d ln(gch)/dVg of the softplus channel, divided by
   (1 - Id/Isat), with Isat following vov^2 and Id/Isat taken through the
   bench detector's own 20 ns filter and clipped at 0.9, exactly as
   benches/detector.spice. Seeded Gaussian noise at the measured input-referred
   density over the 50 GHz Nyquist band of the step is added here.
#. At det this voltage is scaled by the loading factor \|Zin / (Zin + Rch)\|,
   with Rch from the same equations and Zin the readout's input impedance at
   100 MHz, and the drain current adds Id*Rch. The current follows en_idet with
   its measured settling constant, so its step passes the input coupling as it
   does in the circuit.
#. The input coupling (1.5 pF against the gate network) is a gain and a
   first-order high-pass.
#. The doubler, the three gain stages and the buffer are each a gain and one
   first-order pole, with the interstage coupling (1 pF against 50 kohm) as a
   high-pass after the doubler.
#. A tanh limit at the output is fitted to the 1 dB compression point of the
   gain stages and the buffer.

The bias comes up as a first-order lag after en rises and scales the output and
the detector current. With en low both outputs sit at 0 V, so the differential
output is zero.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - incident
     - input real
     - incident amplitude in V^2, as the stim node of the bench detector
   * - en
     - input logic
     - bias enable
   * - en_idet
     - input logic
     - detector current enable (current-driven mode)
   * - outp, outn
     - output real
     - differential output around the output common mode, in V

The parameters are PARAMS (the parameter file) and SEED (the noise seed).
Icarus 13 cannot pass a string parameter on from another parameter, so an
instance gives PARAMS as a literal or through a macro, as tb/model_tb.sv does.

Parameter file
--------------

One ``name = value`` per line in SI units, with ``#`` comments. The model stops
with $fatal on a missing file, an unknown or missing name, or a line it cannot
read. The model bench runs the leaf blocks wired as cells/readout.spice wires
them, each driven by the block before it and loaded by the next, with bias_gen
at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Name
     - Meaning
     - From
   * - det_vth, det_nvt, det_vg0, det_rch0, det_isat0
     - bench detector constants
     - benches/detector.spice
   * - det_vg, det_ratio_tau
     - gate bias (0.4 V) and Id filter (20 ns)
     - the benches' gate bias, benches/detector.spice
   * - zin_re, zin_im
     - readout input impedance at 100 MHz (ohm)
     - v(det)/v(voc) of the block chain, ac
   * - idet, idet_tau
     - detector current (A) and its settling constant after en_idet (s)
     - operating point; transient of an en_idet edge, 63% point
   * - in_gain, in_hp_hz
     - input coupling: mid-band gain and high-pass corner
     - v(gate)/v(det), ac
   * - ftd_gain, ftd_pole_hz, stage_hp_hz
     - doubler gain and pole, interstage high-pass corner
     - v(a1)/v(gate), ac
   * - g1_gain ... g3_pole_hz, sf_gain, sf_pole_hz
     - gain and pole of each gain stage and the buffer
     - v(a2)/v(a1) ... v(out)/v(a4), ac
   * - noise_density
     - input-referred noise at 100 MHz (V/rtHz), referred to the open-circuit voltage
     - .noise of the block chain
   * - out_limit
     - tanh limit of the differential output (V)
     - ramp of the gain stages and the buffer
   * - out_cm
     - output common mode (V)
     - operating point
   * - bias_tau
     - bias start-up lag (s)
     - supply current after en, time to 95% over 3

The gains are mid-band values. Each is the measured response at 100 MHz divided
by the block's own pole and high-pass factors there, so the model's 100 MHz gain
is the product of the gains, the loading and those factors. A pole is the first
-3 dB point above 100 MHz and a high-pass corner the first below it, both
relative to the response at 100 MHz (the input coupling's relative to 1 GHz).

The supply current after en comes back in two steps, the bias within about
100 ns and the doubler's tails with vbq after about 1 us, so the single lag is
fitted to the time to 95%.

Model bench
-----------

``signoff sim signoff/readout.toml model --corner tt`` runs scripts/model_bench.py.
It writes readout_model.params in its run folder, runs the model with a 100 MHz
sine, runs the transistor chain (cells/readout.spice wired as the fixture wires
it) at 100 MHz, and prints the gain of each from the detector's open-circuit
voltage and their difference (gain_error_db, held to 1 dB by the model_gain
row). The same run applies a transition followed by 32 ones at 1 Gb/s and
2 mVpp at the detector to both, and prints the output lost over the 32 bits as
a share of the output step (droop_model_pct, droop_circuit_pct). The model's
long pulse runs without noise, because the transistor transient has none. The
bench prints no figure when either circuit draws less than isupply_min.

Figures from ``signoff sim signoff/readout.toml model --corner CORNER`` at each
corner, with the doubler and the gain stages extracted from their layouts and
the other blocks as schematics:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Model gain at 100 MHz (dB)
     - 34.547
     - 34.924
     - 36.624
     - 32.956
   * - Transistor chain gain at 100 MHz (dB)
     - 34.566
     - 34.942
     - 36.658
     - 32.970
   * - gain_error_db (1 dB max)
     - 0.019
     - 0.018
     - 0.034
     - 0.014
   * - Output step after the transition, model (mV)
     - 104.53
     - 108.96
     - 131.56
     - 87.37
   * - Same, transistor chain (mV)
     - 104.16
     - 108.88
     - 131.51
     - 86.73
   * - droop_model_pct
     - 102.50
     - 95.32
     - 96.79
     - 107.82
   * - droop_circuit_pct
     - 101.12
     - 93.61
     - 95.08
     - 106.91
   * - Input high-pass corner (MHz)
     - 9.51
     - 7.61
     - 7.93
     - 12.06
   * - Interstage high-pass corner (MHz)
     - 2.81
     - 2.26
     - 2.36
     - 3.54
   * - Input-referred noise at 100 MHz (nV/rtHz)
     - 2.73
     - 3.19
     - 2.43
     - 2.66
   * - Output 1 dB compression of the gain stages and buffer (mVppd)
     - 875.2
     - 888.9
     - 727.1
     - 897.2
   * - CPU time of the whole bench (s)
     - 86.7
     - 90.6
     - 102.1
     - 101.1

A droop over 100% means that the output has crossed its level before the edge
within the 32 bits: the two high-pass corners in cascade make the step undershoot.
The model loses 0.9 to 1.7 points more than the transistors, so it does not pass
a long run that the circuit loses. The compression bench gives 889 mVppd at tt
(``signoff sim signoff/readout.toml compression --corner tt --samples 0``), 1.6%
above the ramp of the gain stages and the buffer, so the tanh limit sits slightly
early. The noise densities equal the noise bench's figures in the results
table of the readme, from the CI runs of commits 4823cc2 and 3a47717.

The planted fault tests/faults/buffer_from_second_stage.patch feeds the buffer
from the second gain stage. The block runs do not see it, and with the patch in
a scratch copy the bench at tt printed 34.547 dB for the model against 25.617 dB
for the transistor chain, a gain error of 8.93 dB.

Long records
------------

``make model-ber`` and ``make model-eye`` first run the model bench at tt for a
fresh parameter file, then run scripts/model_records.py, which writes
doc/model_ber.rst (bit errors against detector swing over PRBS-15) and
doc/model_eye.rst with doc/model_eye.png (the eye against the longest run of
equal bits). Each report names the command and the parameter file's run.

At tt the model received 1 bit of 32,267 wrong at 2 mVpp, 70 at 1 mVpp and
11,715 at 0.1 mVpp. At 2 mVpp the ones and zeros stay apart (an opening of
7.8 mV with noise), so the one error comes from the eye's centre moving off the
zero slicer after the long runs of PRBS-15. The link row, which uses PRBS-7
(runs of 7 bits at most) and no noise, counts no error at 2 mVpp. Without noise
the eye stays open by the link checker's measure for runs of up to 15 bits
(21.1 mV against 20 mV), keeps 6.1 mV at 20 bits and closes at 24. This agrees
with the design review ("Noted for the datasheet and the model, not a fault"):
the link chip needs a DC-balanced code.
