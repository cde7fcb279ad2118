.. Written by 'make noise-sensitivity' (scripts/noise_sensitivity.py) at commit 546e662

Noise sensitivity to the low-threshold flicker fit
==================================================

The ft doubler, the gain-stage pairs and the buffer followers are nfet_01v8_lvt, and the
noise row at 100 MHz rests on the kit's flicker fit for that device (ef = 1.2,
noia = 9e+41), which is extrapolated four to five decades from where it was
measured. We reran the noise bench with every nfet_01v8_lvt given another fit:

- the kit's fit, as the sign-off runs it;
- 1/f from 10 kHz: ef = 1, with noia, noib and noic scaled so that the density at
  10 kHz is the kit's, which gives 6.3 times the kit's flicker power at 100 MHz;
- the nfet_01v8 fit: noia, noib, noic, em, ef and lintnoi of the regular-threshold device
  (2.5e+42, 0, 0, 4.1e+07, 0.84 and -1e-07), which has the same oxide.

The table gives the input-referred noise at 100 MHz and, in parentheses, the part of it
that the low-threshold devices' flicker noise makes, both in nV/rtHz at the detector's
open-circuit voltage.

.. list-table::
   :header-rows: 1

   * - Flicker fit
     - tt
     - slow_hot_rlow
   * - Kit's fit
     - 2.733 (0.060)
     - 3.410 (0.090)
   * - 1/f from 10 kHz
     - 2.737 (0.152)
     - 3.417 (0.226)
   * - nfet_01v8 fit
     - 3.321 (1.888)
     - 3.922 (1.938)

At slow_hot_rlow the margin to the specification's 3.5 nV/rtHz is 0.62 nV^2/Hz, which takes low-threshold flicker power up to 78 times the kit's fit at 100 MHz.
With a plain 1/f extrapolation the row still holds there (3.42 nV/rtHz), while the regular-threshold fit gives 3.92 nV/rtHz, over the limit.

How it was run
--------------

The kit's case is the noise bench as the sign-off runs it, with the ft doubler and the gain
stage from their extracted layouts and the other blocks as schematics:

- ``signoff sim signoff/readout.toml noise --corner tt``
- ``signoff sim signoff/crossings.toml noise --corner slow_hot_rlow``

The other two cases rerun each of those netlists in ngspice with the same start-up file,
with the kit's models_fet.spice replaced by a scratch copy in build/noise_sensitivity/CASE/CORNER
whose nfet_01v8_lvt model cards carry the changed parameters. The kit's own files are not
touched. The script checks that the 1/f case moves the low-threshold flicker power by exactly
its predicted multiple.
