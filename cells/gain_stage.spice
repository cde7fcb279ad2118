* Resistively loaded differential gain stage
.subckt gain_stage vdd vss ibias inp inn outp outn

* Input pair
* 44 um in 8 fingers at L 0.18 gives gm near 11.8 mS at 1.2 mA (2Id/gm near 0.2 V) and gm times ro near 34
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 L=0.18 W=44 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 L=0.18 W=44 nf=8 ad=6.38 as=7.975 pd=46.32 ps=57.9

* Loads
* 240 ohm at tt (4.94 um effective width, 5 squares), 123 um^2 each for matching
XR1 vdd outn sky130_fd_pr__res_generic_po w=5 l=24.6
XR2 vdd outp sky130_fd_pr__res_generic_po w=5 l=24.6

* Tail mirror
* one 4 um finger at 12.5 uA/um keeps the ibias pin near 0.85 V
XM3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 fingers of the diode's unit for 2.5 mA, vdsat near 0.18 V against 0.4 V of headroom
XM4 tail ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08
.ends gain_stage
