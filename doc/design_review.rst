Design review
=============

The plan was reviewed before any design work, by reading and hand calculation
against the requirements, and a second time later on the same basis. The
findings below were then worked through in simulation. Each row gives the
failing case, its severity, the fix, the run that covers it and its status after
the redesign that followed the review of the first landing (``signoff run
signoff/readout.toml``, with the ft doubler and the gain stage drawn and
extracted and the other blocks as schematics with wire loads). Findings that
only the simulation showed are listed after the second review.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR1
     - Stage gains budgeted as gm times RL. With gm times ro near 20 at
       L 0.15 um the chain fell to about 24.4 dB at tt.
     - high
     - Gain budgeted as gm times RL in parallel with ro from the operating
       point. Gain-stage pairs at L 0.18 um, doubler drains cascoded.
     - Gain row at every corner and the op bench's listing (schematics).
       32.96 to 36.26 dB over the corners, met.
   * - DR2
     - Noise budget short by the first gain stage and silent on slow_hot,
       leaving about 3.5 nV/rtHz there with no margin.
     - high
     - Doubler near 25 mS per device and the gain-stage line corrected.
     - Noise row and the noise bench's contributor list. Missed at first
       through flicker noise that the budget left out (S2), met after DR14.
   * - DR3
     - vb reaches M4 almost one to one, so a plain replica's noise and the
       gate signal leaking through the 10 kohm cost noise and gain.
     - medium
     - vb enters ftd_stage through a filter into a large nfet capacitance,
       now 7.4 kohm into 33 pF (DR25). Only that quiet node (vbq) feeds M4,
       the g23 resistor and the 10 kohm.
     - Noise bench contributor list. Done.
   * - DR4
     - Untrimmed output offset three times the plan's figure.
     - medium
     - Loads of res_generic_po of 123 um^2 (gain stages) and 160 um^2
       (doubler).
     - op1db_mismatch row over 20 samples, with each sample's offset printed.
       821 to 985 mVppd with offsets of -94 to +117 mV (53 mV rms), met.
   * - DR5
     - The wake bench counted bits only while ready was high, so a dead
       controller passed.
     - high
     - Every bit after the time by which ready must be high counts, and counts
       as wrong while ready is low. No figure if ready never rises.
     - Wake row, and the planted fault that holds the start-up counter, which
       turns the row into a failure. Met at tt, fault caught.
   * - DR6
     - No bench could see the detector current source, dead or stuck.
     - high
     - The detector model senses the drain current and computes the
       current-driven responsivity from it. Benches with the source on print
       nothing unless it is within 10% of 5 uA, and wake needs under 1 nA in
       open-drain mode.
     - Revised below (DR6 revised, DR11, DR12).
   * - DR7
     - Switching the source at its filtered gate made ready rise before the
       detector current settled.
     - medium
     - det_bias steers the current between two cascodes. The source and its
       filtered gate stay biased in both states.
     - tb_det_bias: the detector current settles to 1% in 12 to 15 ns. Wake
       row, current-driven bits after the mode change. Done.
   * - DR8
     - A mode change during start-up raised ready 0.74 us after en.
     - medium
     - cfg_mode reaches en_idet only at the end of the start-up wait or in
       the running and settling states, a change restarts the 16-clock count,
       en_idet is low while en is low, ready drops on the clock after
       cfg_enable falls.
     - Sequence test of readout_ctrl in make test, with a mode change at every
       clock of the start-up wait. Passes.
   * - DR9
     - The power row passed a dead circuit.
     - medium
     - Power and start-up benches print nothing below half the design current.
     - Power and start-up rows, and the planted fault that disables the bias
       start-up, which turns the start-up row into a failure. Met, fault
       caught.
   * - DR10
     - The link bench counted bits through two unsettled couplings and
       measured the stimulus phase.
     - medium
     - The source starts at the pattern's mean, 254 lead-in bits run before
       the 127 counted ones, and the mean is taken over counted bits only.
     - Link row at every corner and the bit checker's unit test with a
       baseline step. Met at tt.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - A cfg_mode change in the 16-clock wait, reverted before its end, left
       en_idet opposite to cfg_mode with ready high.
     - high
     - In the settling wait a cfg_mode change also updates en_idet and
       restarts the count.
     - The sequence test checks that en_idet equals cfg_mode whenever ready
       rises, with changes at every clock of both waits. Fixed.
   * - R2
     - The bandwidth row would be judged on schematics although it asks for
       the first stage and the first gain stage extracted.
     - high
     - The ac bench prints no bw_ghz until the extracted netlists are in the
       chain, and prints the schematic's figure as bw_schematic_ghz.
     - Bandwidth row, on the extracted chain. 1.67 GHz at tt and 1.46 GHz
       at slow_hot. Met.
   * - R3
     - A model with low-pass poles only passes long runs of equal bits that
       the two high-pass corners of the circuit lose.
     - medium
     - The model must carry the input and interstage high-pass poles and be
       compared with the transistors on the droop of a long pulse.
     - Model bench at every corner. After a transition, 32 equal bits at
       1 Gb/s lose 93.6 to 106.9% of the output step in the transistor chain
       and 0.9 to 1.7 points more in the model, and the model's gain is within
       0.034 dB of the chain's (CI run of 3a47717). Done.
   * - R4
     - Start-up was timed from supply ramps only, while the controller starts
       the bias with en on a steady supply, with the mirror gates parked at
       vdd.
     - medium
     - After each ramp the startup bench drops en and raises it twice, and
       reports the worst settling of the ramp and of each en edge.
     - Start-up row at every corner and both ramps. 0.77 to 0.93 us, met.
   * - R5
     - At slow transistors, low resistors, 85 C and 1.71 V the constant-gm
       currents rise and the doubler's load drop grows, which the headroom
       budget did not check.
     - medium
     - Held in simulation. The doubler's cascodes were in triode there.
       They are now low-threshold devices, and ib_ftd and the vb replica take
       a Vgs/R current whose load drop moves far less with the resistors.
     - Rows gain_crossing and noise_crossing in signoff/crossings.toml. Gain
       28.4 dB and every doubler device saturated there, later covered by
       DR15, DR16 and DR24. Met.

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - S1
     - ib_det follows the constant-gm bias: 4.18 uA at slow_hot, 3.55 at
       slow_cold and 5.94 at fast_cold. The benches' 10% guard therefore
       prints no figure at those corners, and the current-driven
       responsivity, which goes as 1/(1 - Id/Isat), doubles at fast_cold.
     - high
     - The 10% window was dropped for a window on Id/Isat, and the current
       now comes from the Vgs/R loop (DR11).
     - Detector-ratio rows. Met.
   * - S2
     - The kit's flicker noise in the small doubler devices at 100 MHz is
       about twice their thermal noise, which the noise budget left out.
     - high
     - Three attempts (failure notes) brought the chain from 4.55 to
       3.82 nV/rtHz at tt, and low-threshold devices (DR14) to 2.74.
     - Noise row. Met.
   * - S3
     - ready rose 144 clocks after en, while the gate node still settled
       through the 1.5 pF with about 0.4 us rather than the planned 0.2 us,
       and the detector saw 1.1 nA in open-drain mode against 1 nA.
     - medium
     - readout_ctrl waits 240 clocks before en_idet follows cfg_mode, so
       ready rises 256 clocks after en.
     - Wake row and its open-drain current guard, 0.01 nA. Fixed.

Review of the first whole-circuit landing
-----------------------------------------

The landed tree was read as netlists and run again at tt, slow_hot and four
crossings, and the revised plan was then reviewed once more. The cases are
numbered on from DR10, and DR6 was revised. Status is from the schematic and
extracted runs named in the README, unless a bench is named here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR6 revised
     - A 10% window on the detector current is tighter than any untrimmed
       reference, and it hid gain, noise, compression and link at three
       corners.
     - high
     - The window is replaced by DR11 and DR12. The supply-current guard
       stays.
     - Every signal row has a figure at every corner. Done.
   * - DR11
     - ib_det copied the constant-gm current, 3.55 to 6.82 uA against the
       bench detector's isat of 6.25 uA, so the current-driven mode left
       triode at two crossings.
     - high
     - ib_det is a sixteenth of the Vgs/R current, 3.07 uA at tt, and the
       design window is 0.3 <= Id/Isat <= 0.85 at a gate bias of 0.4 V.
     - Rows detector_ratio, detector_ratio_mismatch and
       detector_ratio_crossing. 0.38 to 0.60 over corners and crossings,
       0.47 to 0.53 over 20 samples. Met.
   * - DR12
     - Signal rows withheld by a guard that they do not depend on.
     - high
     - ac, noise, compression and power print whenever the supply current
       is above half its 22 mA design value. Only link, wake and the ratio
       rows use the ratio window.
     - Every signal row judged at all four corners. Done.
   * - DR13
     - The link was judged at the swing that the design current gives, 0.93
       to 4 mVpp at the detector.
     - medium
     - The incident amplitude follows the sensed current, so the detector
       swings 2 mVpp in either mode. The bit checker measures that swing in
       each window and gives no figure if it is more than 5% off.
     - Link and wake rows, with the swing printed. Met.
   * - DR14
     - Noise missed (3.82 nV/rtHz at tt, 4.65 at ff, 85 C, 1.71 V, low
       resistors) with a lever left untried.
     - high
     - Low-threshold doubler devices (W 216, 20% more tail current, RL 102
       ohm), 33 pF on vbq behind 7.4 kohm, low-threshold gain-stage pairs.
       The figure rests on the kit's flicker fit for nfet_01v8_lvt.
     - Noise row and noise_crossing. 2.73 nV/rtHz at tt, 3.41 at the worst
       crossing. Met.
   * - DR15
     - The fast-hot-low-supply crossing and passives against fast
       transistors were never run.
     - high
     - Four crossings in signoff/crossings.toml, and each block's own bench
       run there by make crossings.
     - Crossing rows, and doc/crossings.rst. Done.
   * - DR16
     - Gain-stage tails 75 to 95 mV and buffer sinks 45 mV above their limits
       at ss, 85 C, 1.71 V, low resistors.
     - medium
     - Low-threshold pairs and followers, tail mirrors at half the current
       density.
     - op1db_crossing row. Tails 263 to 272 mV, sinks 326 mV above Vdsat.
       Met.
   * - DR17
     - MIM bottom plates and resistor area capacitance not simulated.
     - medium
     - 10 fF on det for the 1.5 pF MIM's bottom plate. The drawn blocks
       bring theirs from extraction. sf_buffer has no passives, and the
       10 kohm's area is under 1 fF.
     - Bandwidth row, extracted. Done.
   * - DR18
     - The bench detector's open-drain responsivity grew without bound below
       threshold, and isat did not follow the gate bias.
     - medium-low
     - Responsivity is d ln(gch)/dVg of the softplus channel, and isat
       follows vov^2.
     - tests/test_detector.py at gate biases of 0.2, 0.4 and 0.8 V. Passes.
   * - DR19
     - The bandwidth was taken at the last crossing of the -3 dB level.
     - low
     - The first fall after 100 MHz.
     - Bandwidth row. Done.
   * - DR20
     - The supply reached the input gate through the cascode gates, about
       26 dB of rejection at 100 MHz.
     - high
     - Cascode gates on a filtered node (vcas) and the detector current
       source's drain decoupled (T1 and the failure notes).
     - Rows supply_rejection and supply_rejection_crossing. 47.2 to 51.8 dB.
       Met.
   * - DR21
     - With en low the NMOS mirror gates floated, 1.7 uA at tt 2 us after
       en fell.
     - medium
     - bias_gen pulls every mirror input and the detector reference to its
       rail while en is low.
     - powerdown row at every corner. 0.046 to 0.086 uA (CI run of
       92208f0). Met.
   * - DR22
     - A replica of the detector FET cannot be judged against the bench
       detector.
     - high
     - The reference option was taken. A replica belongs to the gate-bias
       DAC.
     - detector_ratio rows. Done.
   * - DR23
     - A fixed current holds the current-driven mode only over a band of
       gate bias.
     - medium
     - The datasheet states the band. With the highest current of the
       corners and samples, Id/Isat stays at or below 0.85 from 0.382 V up.
       The whole window holds from 0.382 to 0.414 V.
     - tests/test_detector.py, and the README. Done.
   * - DR24
     - More doubler current with a ground-referenced cascode gate left no
       headroom at 1.71 V and 85 C.
     - high
     - RL scaled with the current (load drop 0.604 V there), regular
       cascodes at L 0.2 with their gates on vcas, which sits at vdd.
     - Op bench at the crossings. M1 to M4 208 mV and cascodes 215 mV
       above Vdsat at the worst crossing. Done.
   * - DR25
     - A larger vbq capacitor on the same resistor slowed start-up and broke
       the wake guard.
     - high
     - vbq's time constant held at 0.245 us with 7.4 kohm.
     - startup and wake rows. Start-up 0.82 to 1.16 us over corners and
       crossings, open-drain current 0.013 nA. Met.
   * - DR26
     - Noise at ff, 85 C, 1.71 V, low resistors at the limit.
     - high
     - Low-threshold gain-stage pairs, judged at that crossing.
     - noise_crossing row. 3.40 nV/rtHz there. Met.

Changed plan under review
-------------------------

Two circuits change the architecture after the first landing. They are given
here as they were put to the third review, before any sizing.

*Detector current reference.* The detector current no longer copies the
constant-gm current, which spreads from 3.55 to 6.82 uA over the corners and
crossings against the bench detector's isat of 6.25 uA at a gate bias of 0.4 V.
It is taken from the Vgs/R loop that already sets the doubler's current, where
a device's Vgs is forced across a mostly res_high_po resistor. Over the four
locked corners and the four crossings that loop's current spreads from 0.77 to
1.27 times its typical value, against 0.75 to 1.44 for the constant-gm current.
A single PMOS finger on the loop's filtered gate (p2f) gives a 1/16 copy into an
NMOS diode of L 2 um in bias_gen, whose equal sink is the ib_det output. The
nominal is 3.4 uA, so that Id/Isat is 0.55 at tt. The design window is
0.3 <= Id/Isat <= 0.85 at the bench's gate bias of 0.4 V, which must hold at
every corner, every crossing and every mismatch sample. The bench detector's
isat follows the square of its soft overdrive, so with this current the
current-driven mode holds (Id/Isat at most 0.85 at the highest current) for a
gate bias of about 0.40 V and above. det_bias keeps its PMOS diode, gate filter,
source and steering cascodes.

*Doubler cascode bias.* The gates of the two low-threshold cascodes above M1 to
M4 move from vdd to a node vcas fed from vdd through about 160 kohm of
res_high_po and held to vss by about 1 pF of NMOS gate capacitance, an RC corner
near 1 MHz. vcas draws no DC current, so it sits at vdd and the DC headroom of
the landed doubler stays, while supply ripple at 10 and 100 MHz no longer moves
the cascode gates. The ripple that still reaches the cascode sources through the
loads and the cascodes' own output conductance (about 0.24 V/V at L 0.15 um)
is reduced by lengthening the cascodes as the supply-rejection row (at least
40 dB at 10 and 100 MHz, referred to the detector, at every corner) needs.
M1 to M4 become nfet_01v8_lvt with more tail current and a smaller load, scaled
so that the load drop stays at 0.61 V at ss, 85 C, 1.71 V and low resistors.

*Power-down.* bias_gen pulls every NMOS mirror input (ib_ftd, ib_g1 to ib_g3,
ib_sf) to vss and the ib_det output to vdd while en is low. The doubler's tail
gate discharges through its 20 kohm filter resistor into the pulled ib_ftd.

Third review
------------

The changed plan above was given, with the requirements and nothing else, to
a reviewer who had no part in it. The reviewer worked it by hand and with small
stand-in runs of the kit's devices (half a doubler with an ideal sink, a lone
Vgs/R loop and its copy), at the worst corner and crossing of each case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - T1
     - About 1 pF on vcas does not reach 40 dB of supply rejection. The
       cascodes' Cgs and Cgd divide against it, so vcas still ripples 4.6%
       at 100 MHz, and their drain-to-source feedthrough with a quiet gate
       (0.107 at ss, 85 C and 0.145 at ff, 85 C) leaves about 39.6 dB at
       ff, 85 C, 1.71 V, low resistors and 10 MHz. Longer cascodes put
       more capacitance on vcas and did worse (36 to 38 dB at W 400,
       L 0.5).
     - high
     - At least 10 pF on vcas, ten times the cascodes' gate capacitance,
       with the RC corner low enough for 10 MHz while start-up still
       settles within 2 us. Lengthen only within the headroom of T2.
     - Supply-rejection row (psrr bench) at every corner and crossing,
       startup row. 11.4 pF on vcas behind 46 kohm, and the detector
       source's drain decoupled (failure notes): 47.2 to 51.8 dB. Met.
   * - T2
     - The cascodes' margin is their body-affected threshold (0.61 to
       0.68 V) less the load drop. At ss, 85 C, 1.71 V, low resistors it is
       97 mV at W 120, L 0.15, 44 to 49 mV at L 0.5 and 15 mV at W 400,
       L 0.5. The largest drop is at ss, 0 C, 1.71 V, low resistors, 3%
       above the sizing case.
     - medium
     - At least 50 mV of Vds - Vdsat on every cascode at both ss,
       low-resistor crossings, and the cascode length chosen within it.
     - Cascode margins printed by the op bench at the crossings. Regular
       cascodes at L 0.2 um keep 215 mV at ss, 85 C and 270 mV at ss, 0 C,
       both at 1.71 V and low resistors. Done.
   * - T3
     - Power-down left the new reference live. With ib_det pulled to vdd
       but the L 2 diode and p2/p2f biased, the sink alone draws the
       detector current from vdd, and p2/p2f recover only through the
       PMOS diode's subthreshold current (0.73 uA left after 1 us in the
       stand-in).
     - medium
     - With en low, pull p2 and p2f to vdd and the L 2 diode's gate to
       vss, and cut the feed into the sense device.
     - Power-down row at every corner. 0.046 to 0.086 uA (CI run of
       92208f0). Met.
   * - T4
     - 1/16 of the loop's 50.1 uA is 3.13 uA (Id/Isat 0.50), not the
       3.4 uA (0.55) stated. Both lie inside the window, 0.38 to 0.64 or
       0.42 to 0.69 over the corners and crossings.
     - low
     - One ratio and one nominal, stated once.
     - Detector-ratio rows at every corner, crossing and mismatch sample.
       3.07 uA at tt, 0.38 to 0.60 over corners and crossings. Met.

Checked and found sound: the loop current's spread (0.78 to 1.25 times
nominal, the sense device's Vgs 0.668 to 0.755 V), the copy's accuracy (it
shares p2f and vdd with the loop's own output device), the ib_det pin's
headroom at the lower current, the power-down time constants of the doubler's
tail gate (50 to 62 ns) and of the det_bias gate filter (200 ns), vcas at DC
and its start-up, the window's margin in mismatch (at least 19% at the top),
and the lowest gate bias for the current-driven mode (0.385 to 0.389 V at the
highest current). The reviewer also read the doubler's load drop as 0.30 V,
taking one device's current per load. Each load carries two devices, one whole
tail, so 0.61 V across about 120 ohm stands.

Review of the whole specification built
---------------------------------------

With every row of the specification met, three further reviews looked for what
the rows do not show: one read the netlists and operating points, one the
honesty of the sign-off, and one ran decks of its own. DR27 and DR33 to DR36
are worked off by the offset loop and the changes that came with it. DR28 to
DR32 belong to the next change (the doubler's saving and a model that
predicts), and stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR27
     - The untrimmed output offset (50 to 71 mV rms) is as large as the
       output that 2 mVpp gives, and the bit checker decided at the mean of
       the counted samples, so no row saw it.
     - high
     - A continuous-time offset loop (cells/offset_loop.spice) on the far
       ends of the doubler's coupling returns, and every bit decided at
       zero with the former margin.
     - offset_residual, ready_offset, link_mismatch and the loop's step
       rows in signoff/loop.toml. Done.
   * - DR28
     - The ft doubler saves 5% of the input capacitance, not half.
     - high
     - A ratio row against the plain pair and a capacitor from g23 to the
       first pair's source.
     - Open, next change.
   * - DR29
     - The model's gain row is a product of node ratios of the same AC
       point, so it cannot fail for a wrong model.
     - high
     - Blocks from runs of their own, agreement judged beyond the locked
       row.
     - Open, next change.
   * - DR30
     - The model leaves out the input pole (2.4 GHz against 1.675).
     - high
     - Rch against the readout's input impedance in the model.
     - Open, next change.
   * - DR31
     - The model-figure fault is caught through a copy of the top level's
       wiring.
     - medium
     - Block runs from the product's own netlists.
     - Open, next change. The copy now carries the offset loop too.
   * - DR32
     - The logic bench runs on a committed parameter file that nothing
       refreshes.
     - medium
     - Parameters from a fresh run, or a drift row.
     - Open, next change.
   * - DR33
     - A strong unipolar burst leaves 2 mVpp data wrong for about 130 ns.
     - medium
     - The coupling stays (DR37), and the recovery is a bench and a row.
     - burst_recovery row at every corner (250 ns max). Met.
   * - DR34
     - The output level was stated as 0.77 V but spans 0.54 to 0.91 V.
     - medium
     - The datasheet gives the level and the power at every corner and
       crossing, and the input range a limiting amplifier must take.
     - ac bench prints output_level_v. Done.
   * - DR35
     - The noise margin rests on the low-threshold flicker fit.
     - medium
     - A sensitivity run outside CI.
     - make noise-sensitivity, doc/noise_sensitivity.rst. With the fit
       extrapolated as 1/f from 10 kHz the row holds. With nfet_01v8's fit
       it is missed at the worst crossing, which the datasheet says.
   * - DR36
     - About 13 ohm of contact resistance in each doubler load is in no
       simulation.
     - medium
     - Six contact rows a head instead of two. From the kit's sheet and
       contact figures about 16 ohm a load remains at typical.
     - Op bench at the low-resistor crossings with that resistance added
       to a scratch copy of the schematic: the cascodes keep 120 mV above
       Vdsat at the worst one. Done, the remainder stated.

Review of the plan beyond the specification
-------------------------------------------

One reviewer broke the plan for the offset loop, the limiting amplifier and the
gate-bias DAC before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR37
     - Moving the doubler's output coupling to a tenth of the input corner
       lengthens the recovery from a strong burst.
     - high
     - The coupling stays where it is.
     - burst_recovery row. Met.
   * - DR38
     - A loop at a tenth of the coupling corner cannot settle in the wait
       before ready, and no planned run would see a slow or dead loop.
     - high
     - readout_ctrl drives acquire from en to the first ready, which makes
       the loop four times faster. The acquisition bench times the
       settling from power-up under the co-simulated logic.
     - acquisition_settling (about 300 mV of test offset in either sign,
       every corner, 3.5 us max) and ready_offset rows. Met. The model's
       low-frequency rows belong to the next change.
   * - DR39
     - A loop that integrates a clipped output drifts with the pattern's
       imbalance.
     - high
     - A window detector holds the loop while either output is more than
       about 100 mV from its own average, with about 150 ns of hangover.
     - strong_signal_hold row (2 mV max) at every corner. Met.
   * - DR40
     - Deciding at zero leaves about 15 mV for every offset at fast_cold.
     - high
     - A residual of 5 mV or less, and the link judged in mismatch samples
       at fast_cold. The limiting amplifier's own loop comes with it.
     - offset_residual and link_mismatch rows. Met. The limiting amplifier
       is not built yet.
   * - DR41
     - The DAC's full range takes the bench detector out of the readout's
       rows.
     - medium
     - A range bounded by the rows, and a replica path.
     - Open, with the DAC.

Review of the offset loop as built
----------------------------------

A reviewer who had no part in the loop read the plan, the cell and its benches,
and tried to break it with decks of its own on the schematics: headroom at
every corner and crossing, moderate and repeated strong signals, mode changes
and power cycles under the co-simulated logic, the correction range, and the
loop's effect on gain, bandwidth and noise. Test offsets are differential
currents into the first gain stage's inputs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - L1
     - While held, the parked output branches sat at a replica of vr, not
       at x. On release they shared charge with the 3.5 pF, about 0.3% of
       the correction each time. 14 bursts of 100 ns at 50 mVpp, 250 ns
       apart, left -8.9 mV at the output with 330 mV of offset at tt, and
       -6.3 mV in mismatch sample 1 at slow_hot.
     - medium
     - The dummy node is a unity-gain follower of x, and a dummy switch on
       x takes back the steering switches' charge. The review's decks
       (outside the repository) then give -2.9 mV at tt and -3.5 mV in
       sample 1 at slow_hot after the same bursts, against settled
       residuals of -2.2 and -2.5 mV.
     - hold_release row (0.5 mV max) and strong_signal_hold with 300 mV
       of offset held. Met.
   * - L2
     - Unbalanced data just below the hold window is compressed, and its
       average moves the loop: 60% ones at 13 mVpp moves the correction
       5.3 mV in 2 us at fast_cold (1.8 to 2.9 mV at 8 to 9 mVpp at tt),
       and leaves -3.5 mV for some 300 ns after the data. Balanced data
       moves it under 0.3 mV.
     - medium
     - None in this change. A peak and valley midpoint would move the
       same way, because such data is not symmetric after the couplings.
       The datasheet states the case. At those amplitudes the eye is many
       times the offset, and the 15 mV that DR40 leaves at fast_cold
       covers the residual and this together.
     - The review's decks. Accepted, stated.
   * - L3
     - The integrator's tail is out of saturation at ss, 1.71 V, low
       resistors (98 mV short at 85 C, 72 mV at 0 C), where the output
       sits at 0.54 to 0.60 V, and carries 1.0 uA instead of 1.7.
     - low
     - None. The loop's corner there is 145 kHz against the coupling
       corner's 3.7 MHz, and 300 mV settles in 1.7 and 2.0 us.
     - loop bench at the crossings (doc/crossings.rst). Accepted.
   * - L4
     - The ready_offset row read the output on the ready clock, before the
       loop leaves its acquiring residual for its normal one (1.06 mV at
       ready, -2.46 mV settled, in sample 1).
     - low
     - The row takes the largest offset from ready to 2 us later.
     - ready_offset row. Met.
   * - L5
     - 170 nA of test offset gave 251 mV at fast_cold, not the 290 mV
       the acquisition bench said.
     - low
     - 150 nA at tt, slow_hot and slow_cold and 190 nA at fast_cold, 280
       to 350 mV, in two rows.
     - acquisition_settling rows. Met.
   * - L6
     - The README and datasheet gave 0.021 to 0.054 uA of power-down
       current, from a run before the loop.
     - low
     - 0.046 to 0.086 uA, from the CI run of 92208f0.
     - powerdown row. Met.

Checked and found sound: every other loop device keeps 122 mV or more above
Vdsat at the corners and crossings; the correction range is 276 mV or more at
the output in either sign at every corner and crossing (4.65 sigma of the
correction's spread or more); the residual over 20 samples at each of the four
corners is 2.50 mV at most; sample 1 has the largest offset and the acquisition
bench draws the same mismatch as the offset bench; no hold sticks with ±170 nA
of offset at any corner, and over 20 us of hold the state moves 2 uV/us at
most; a detector-mode change while running settles inside its 16-clock wait;
after a power cycle acquire rises again, the integrator is reset and the offset
at ready repeats; with and without the loop the gain is within 0.01 dB, the
bandwidth within 2 MHz and the noise at 100 MHz the same.
