* Resistively loaded differential gain stage
.subckt gain_stage vdd vss ibias inp inn outp outn

* Input pair
* Low-threshold devices, for the flicker noise of the first of the three stages. Their lower
* Vgs also lifts the tail by about 0.15 V.
* 48 um in 8 fingers at 1.25 mA for gm near 14 mS. L 0.16 rather than 0.15 keeps gm times ro
* near 17, which the fast, hot, low-resistor corner needs for gain.
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.16 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.16 W=48 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* Loads
* 240 ohm at tt (4.94 um effective width, 5 squares), 123 um^2 each for matching
XR1 vdd outn sky130_fd_pr__res_generic_po w=5 l=24.6
XR2 vdd outp sky130_fd_pr__res_generic_po w=5 l=24.6

* Tail mirror
* one 8 um finger at 6.25 uA/um, ibias pin near 0.76 V
XM3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 50 diode widths for 2.5 mA. The constant-gm current rises about 1.4 times at ss, 85 C, 1.71 V
* with low resistors, and this low current density keeps vdsat at 0.19 V and 0.26 V of margin there.
* 20 um fingers, because every finger is a device in the extracted netlist
XM4 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
.ends gain_stage
