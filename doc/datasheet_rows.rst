.. Written by 'make datasheet-table' (scripts/datasheet_table.py) from the signoff run of commit 3a47717

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
     - Worst margin
     - Source
   * - Mid-band gain at 100 MHz, detector open-circuit voltage to buffer output, loading included
     - 26 dB min
     - 34.57
     - 34.94
     - 36.66
     - 32.97
     - +6.97 dB
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - -3 dB bandwidth, first stage and first gain stage extracted, other blocks with estimated wire loads
     - 1 GHz min
     - 1.675
     - 1.458
     - 1.525
     - 1.872
     - +0.458 GHz
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - -3 dB bandwidth, stretch goal, extracted as above
     - 1.5 GHz min, stretch
     - 1.675
     - 1.458
     - 1.525
     - 1.872
     - -0.0419 GHz
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Gain peaking above the mid-band gain
     - 1.5 dB max
     - 0.00857
     - 0.00142
     - 0.00245
     - 0.02423
     - +1.48 dB
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Input-referred noise at 100 MHz, Rch noiseless, bias resistor and current source counted
     - 3.5 nV/rtHz max
     - 2.733
     - 3.187
     - 2.431
     - 2.661
     - +0.313 nV/rtHz
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Input-referred noise at 100 MHz, stretch goal
     - 2.5 nV/rtHz max, stretch
     - 2.733
     - 3.187
     - 2.431
     - 2.661
     - -0.687 nV/rtHz
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Output 1 dB compression at 200 MHz
     - 400 mVppd min
     - 889.2
     - 897.5
     - 751.1
     - 904
     - +351 mVppd
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Output 1 dB compression at 200 MHz in every mismatch sample, offsets untrimmed
     - 400 mVppd min
     - 820.5 to 984.5
     -
     -
     -
     - +421 mVppd
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Total power of all five blocks, from a transient
     - 43 mW max
     - 40.01
     -
     -
     -
     - +2.99 mW
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Real-number model gain against the transistors at 100 MHz, parameters from block runs at the same corner
     - 1 dB max
     - 0.019
     - 0.018
     - 0.034
     - 0.014
     - +0.966 dB
     - model against the transistors
   * - Whole circuit from power-up under its control logic, through a mode change, bits received wrong
     - 0 bits max
     - 0
     -
     -
     -
     - +0 bits
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Whole circuit amplifying a 1 Gb/s detector bit stream, bits received wrong
     - 0 bits max
     - 0
     - 0
     - 0
     - 0
     - +0 bits
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Beta-multiplier bias settled after the supply ramps, fast and slow ramp
     - 2 us max
     - 0.9645 to 0.967
     - 1.147 to 1.158
     - 1.08 to 1.08
     - 0.8132 to 0.8156
     - +0.842 us
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Control logic self-checking bench around the model, failed checks
     - 0 checks max
     - 0
     -
     -
     -
     - +0 checks
     - RTL with the model, Icarus
   * - Control logic outputs unknown after reset
     - 0 outputs max
     - 0
     -
     -
     -
     - +0 outputs
     - RTL with the model, Icarus
   * - Worst setup slack of the routed control logic, slow and fast corners, 5% derate
     - 0 ns min
     - 11.49
     -
     -
     -
     - +11.5 ns
     - routed logic, OpenROAD
   * - Worst hold slack of the routed control logic, slow and fast corners, 5% derate
     - 0 ns min
     - 0.0946
     -
     -
     -
     - +0.0946 ns
     - routed logic, OpenROAD
   * - Violations left by the detailed router on the control logic
     - 0 violations max
     - 0
     -
     -
     -
     - +0 violations
     - routed logic, OpenROAD
   * - Overshoot of the Vgs/R loop's step response in bias_gen, about 50 degrees of phase margin or more
     - 20 % max
     - 0.6171
     - 0.76
     - 0.5942
     - 0.5854
     - +19.2 %
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Detector current over the bench detector's isat at a gate bias of 0.4 V, inside the window where the current-driven mode holds
     - 0.3 to 0.85
     - 0.491
     - 0.402
     - 0.436
     - 0.5936
     - +0.102
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - The same ratio in every mismatch sample
     - 0.3 to 0.85
     - 0.4722 to 0.53
     -
     -
     -
     - +0.172
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Supply rejection at 10 and 100 MHz, the lower of the two, referred to the detector open-circuit voltage
     - 40 dB min
     - 49.47
     - 51.79
     - 51.37
     - 47.21
     - +7.21 dB
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Supply current 1 us after en falls
     - 1 uA max
     - 0.02952
     - 0.05367
     - 0.02757
     - 0.02122
     - +0.946 uA
     - ftd_stage and gain_stage extracted, other blocks schematic
