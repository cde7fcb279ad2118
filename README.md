# Detector readout front end (SKY130)

This IP amplifies the baseband output of a MOS plasma-wave sub-THz power detector for the receiver of a
short-range link chip. The detector drain is biased by an enable-able cascoded PMOS current source, AC coupled
through a 1.5 pF MIM capacitor into an ft-doubler first stage, and amplified by three resistively loaded
differential stages and a source-follower buffer that drives 200 fF on each output. A constant-gm beta
multiplier biases every block, and a small SystemVerilog block sequences power-up and the detector mode.

```
         vdd
          |
   [det_bias: cascoded PMOS 5 uA]--en_idet
          |                                  ft doubler   1 pF    gain      gain      gain      source
 Vdet--Rch--det--||1.5 pF--gate--[ftd_stage]==||==[gain_stage]==[gain_stage]==[gain_stage]==[sf_buffer]==outp/outn
 (bench model)           |         (Battjes,   50k                                               200 fF each
                        10k--vbq    one side)  to vcm
                                     ^
            bias_gen (beta multiplier, start-up, en) --> ib_det ib_ftd ib_g1..3 ib_sf, vb, vcm
            readout_ctrl (rtl/) --> en, en_idet, ready
```

The design follows the 130 nm antenna, detector and amplifier receiver of "Silicon plasma-wave transistor
wideband receiver at 300 GHz in 130 nm CMOS" (Section 3) and keeps its ft-doubler input, which halves the
capacitance that the amplifier puts on the detector node. Three things differ from that receiver. There are no
shunt-peaking inductors, because the bandwidth needed here (1 GHz) is well inside what SKY130 devices give
without them. The stages are sized for the ft of SKY130 devices (27 to 40 GHz) rather than of a 130 nm
process. The buffer drives an on-chip 200 fF load instead of a 50 ohm pad.

## Results

All figures below are from schematics with estimated wire loads and junction areas, simulated in ngspice by
`signoff run signoff/readout.toml` (bench and corner named in each row; the run folders are
build/signoff/readout/spec/BENCH/CORNER). The corners are tt (1.8 V, 27 C), slow_hot (ss, 1.71 V, 85 C,
resistors high), slow_cold (ss, 1.71 V, 0 C, resistors high) and fast_cold (ff, 1.89 V, 0 C, resistors low).
Nothing in this configuration is extracted yet. The drawn gain stage has its own configuration, described
under Drawn blocks.

| Row | Limit | tt | Worst other corner | Bench | Status |
|---|---|---|---|---|---|
| Mid-band gain at 100 MHz | 26 dB min | 31.58 dB | 31.91 dB (slow_hot) | ac | met at tt; other corners print no figure (detector-current guard) |
| -3 dB bandwidth | 1.0 GHz min, extracted | 1.87 GHz | 1.67 GHz (slow_hot) | ac | schematic only, printed as bw_schematic_ghz; pending the layouts |
| Gain peaking | 1.5 dB max | 0.017 dB | 0.036 dB (fast_cold) | ac | met at tt; other corners guarded |
| Input-referred noise at 100 MHz | 3.5 nV/rtHz max | 3.82 nV/rtHz | 4.04 nV/rtHz (slow_hot) | noise | missed |
| Output 1 dB compression at 200 MHz | 400 mVppd min | 806 mVppd | 679 mVppd (slow_cold) | compression | met at tt; other corners guarded |
| Same, 20 mismatch samples at tt | 400 mVppd min | 742 to 884 mVppd | | compression | met |
| Total power | 43 mW max | 36.3 mW | | power | met |
| Start-up, ramps of 10 ns and 10 us, then en off and on twice | 2 us max | 0.79 us | 0.93 us (slow_hot) | startup | met |
| Link, PRBS-7 at 1 Gb/s, 2 mVpp | 0 bits | 0 | 0 unguarded | link | met at tt; other corners guarded |
| Wake-up under the control logic | 0 bits | 0 | | wake | met |
| Overshoot of the Vgs/R bias loop (own row) | 20% max | 0.62% | 0.76% (slow_hot) | bias_loop | met |

The figures at the three non-typical corners come from the same runs, read from their logs with the
detector-current guard set aside. The benches themselves print no figure there, because the detector current
follows the constant-gm bias (3.55 to 5.94 uA) and leaves the 5 uA plus or minus 10% window. signoff/pending
lists every row that is not met, with its figures and reason, and doc/failures.rst explains each design
failure. The untrimmed output offset over the 20 samples spans -87 to +141 mV.

signoff/crossings.toml holds a corner that the locked ones leave out: ss, 85 C, 1.71 V with low resistors,
where the constant-gm currents are highest. There the schematic gives 28.43 dB and 4.28 nV/rtHz with every
doubler device saturated, read from its logs for the same guard reason (`signoff run signoff/crossings.toml`).

## Sign-off

`signoff` is the project's sign-off command, installed on the machine and needed by the tests. It runs the
benches at every corner and mismatch sample and holds each figure to the specification. Only a last line of
SIGNOFF PASS is signed off. While signoff/pending lists open rows, the verdict is SIGNOFF OPEN at best.

```
make            # typical-corner characterisation of the whole circuit, with its table
make test       # control-logic test, measurement-script tests, then signoff run on each configuration
.ci/run         # what CI runs: installs the Python packages that the tests use, then make test
```

`signoff sim signoff/readout.toml BENCH --corner tt` runs one bench at one corner while designing. The block
benches are tb_det_bias, tb_ftd_stage, tb_gain_stage, tb_sf_buffer and tb_bias_gen.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| en | input | 1.8 V CMOS, powers the bias and every stage |
| en_idet | input | 1.8 V CMOS, 5 uA into the detector drain (current-driven mode) when high |
| det | analog | detector drain |
| outp, outn | output | differential output, 200 fF load each, common mode about 0.77 V |

readout_ctrl (rtl/readout_ctrl.sv) drives en and en_idet from clk (50 MHz), rst_n, cfg_enable and cfg_mode,
and raises ready 256 clocks (5.12 us) after en, or 16 clocks after any change of en_idet.

## Drawn blocks

The gain stage is drawn with klayout.db by layout/gain_stage.py, which reads its device sizes from
cells/gain_stage.spice, so a change of flavour, width or finger count in the schematic is drawn without an edit.
layout/devices.py holds the layer table and the device primitives (NMOS finger rows, poly resistors, the MIM
capacitor, the NMOS gate capacitor, p-tap rings and via stacks). `make gds` writes build/gds/gain_stage.gds with
the Python named by PYTHON_EXE (default /opt/eda/bin/python), which must have the klayout module, and `make test`
builds the layouts before it runs signoff.

![gain_stage layout](doc/gain_stage_layout.png)

The input pair is one row of 16 fingers in drain-sharing pairs ordered ABBA ABBA, with a dummy at each end whose
gate and diffusion are tied to the tail. Each load is split into two series segments of half its length, and the
four segments form a cross-coupled quad (A over B on the left, B over A on the right), so both loads share one
centroid and the two signal paths are mirror images. A met1 and a met2 jumper join the segments where they cross
between the rows, and a dummy poly strip lies above and below the quad. The 20 um tail fingers sit in rows on each
side of the pair (one row of ten a side at present, the count that gives the smaller block), the 8 um diode alone
under the pair with its gate head level with the tail rows' heads, and every group has its own p-tap ring. The
block is 1549 um^2.

| Port | Layer | Where |
|---|---|---|
| vdd | met2 | rail along the top edge |
| vss | met2 | rail along the bottom edge, and the met1 guard rings |
| ibias | met1 | strap under the diode, which sits under the pair |
| inp, inn | met1 | gate straps above and below the pair |
| outp, outn | met3 | wires over the ring bar between the pair and the loads |

`signoff run signoff/gain_stage.toml` runs DRC (KLayout and Magic), LVS, extraction and the bench
gain_stage_alone, in which the stage is biased through a PMOS mirror from a resistor reference, driven at
vdd - 0.3 V through 200 ohm a side, and loaded by a second gain stage (itself loaded by a third). Its row holds the
extracted bandwidth to at least 4 GHz at every corner. The gain is printed but not judged there.

| Corner | Stage current | Gain, schematic | Gain, extracted | Bandwidth, schematic | Bandwidth, extracted |
|---|---|---|---|---|---|
| tt | 2.49 mA | 2.786 | 2.786 | 6.99 GHz | 5.73 GHz |
| slow_hot | 2.12 mA | 2.810 | 2.806 | 5.53 GHz | 4.54 GHz |
| slow_cold | 1.85 mA | 2.852 | 2.847 | 5.94 GHz | 4.88 GHz |
| fast_cold | 3.11 mA | 2.723 | 2.725 | 8.72 GHz | 7.13 GHz |

Extraction adds 170 fF of wiring capacitance, 17.6 fF of it on outp and 17.2 fF on outn, mostly between the
drain and source strips of the pair. Magic extracts capacitance only, so the extracted figures leave out wire and
contact resistance. The load contacts alone (152 ohm each, 56 at each end of a segment) add about 11 ohm to each
240 ohm load, which raises the gain and lowers the bandwidth by about 4.5%.

The planted fault tests/faults/gain_stage_open_load.patch leaves out the via that lands one load's jumper, and
LVS catches it.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level readout.spice with wire loads |
| layout/ | klayout.db drawings of the drawn blocks and their device primitives |
| benches/ | ngspice decks: whole-circuit benches, block benches, the detector model |
| scripts/ | measurements (bit checker, compression fit, settling, noise contributors) and the PRBS generator |
| rtl/, tb/ | control logic and its sequence test |
| signoff/ | sign-off configurations, the locked limits copy, the pending list |
| tests/ | unit tests of the scripts, planted faults in tests/faults/ |
| doc/ | design review table and failure notes |
