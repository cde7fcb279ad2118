.. Written by 'make datasheet-table' (scripts/datasheet_table.py) from the signoff run of commit 92208f0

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
     - 34.56
     - 34.93
     - 36.65
     - 32.96
     - +6.96 dB
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - -3 dB bandwidth, first stage and first gain stage extracted, other blocks with estimated wire loads
     - 1 GHz min
     - 1.673
     - 1.455
     - 1.523
     - 1.87
     - +0.455 GHz
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - -3 dB bandwidth, stretch goal, extracted as above
     - 1.5 GHz min, stretch
     - 1.673
     - 1.455
     - 1.523
     - 1.87
     - -0.0446 GHz
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Gain peaking above the mid-band gain
     - 1.5 dB max
     - 0.00852
     - 0.0014
     - 0.00242
     - 0.02415
     - +1.48 dB
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Input-referred noise at 100 MHz, Rch noiseless, bias resistor and current source counted
     - 3.5 nV/rtHz max
     - 2.733
     - 3.187
     - 2.43
     - 2.661
     - +0.313 nV/rtHz
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Input-referred noise at 100 MHz, stretch goal
     - 2.5 nV/rtHz max, stretch
     - 2.733
     - 3.187
     - 2.43
     - 2.661
     - -0.687 nV/rtHz
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Output 1 dB compression at 200 MHz
     - 400 mVppd min
     - 883.9
     - 892.3
     - 747.1
     - 899.1
     - +347 mVppd
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Output 1 dB compression at 200 MHz in every mismatch sample, offsets untrimmed
     - 400 mVppd min
     - 803.3 to 944.9
     -
     -
     -
     - +403 mVppd
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Total power of all five blocks, from a transient
     - 43 mW max
     - 40.15
     -
     -
     -
     - +2.85 mW
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Real-number model gain against the transistors at 100 MHz, parameters from block runs at the same corner
     - 1 dB max
     - 0.016
     - 0.018
     - 0.036
     - 0.016
     - +0.964 dB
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
     - 0.9946 to 0.9946
     - 1.177 to 1.177
     - 1.093 to 1.093
     - 0.8343 to 0.836
     - +0.823 us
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
     - 11.3
     -
     -
     -
     - +11.3 ns
     - routed logic, OpenROAD
   * - Worst hold slack of the routed control logic, slow and fast corners, 5% derate
     - 0 ns min
     - 0.0961
     -
     -
     -
     - +0.0961 ns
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
     - 0.4532 to 0.5242
     -
     -
     -
     - +0.153
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Supply rejection at 10 and 100 MHz, the lower of the two, referred to the detector open-circuit voltage
     - 40 dB min
     - 49.48
     - 51.79
     - 51.37
     - 47.22
     - +7.22 dB
     - ftd_stage and gain_stage extracted, other blocks schematic
   * - Supply current 1 us after en falls
     - 1 uA max
     - 0.05502
     - 0.08634
     - 0.05324
     - 0.0458
     - +0.914 uA
     - ftd_stage and gain_stage extracted, other blocks schematic
