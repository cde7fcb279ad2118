* Differential source-follower output buffer
.subckt sf_buffer vdd vss ibias inp inn outp outn

* Followers
* Low-threshold devices shift the output up to about 0.77 V at tt and 0.54 V at ss, 85 C, 1.71 V
* with low resistors, where the sink current is highest and its vdsat largest.
* 96 um in 12 fingers at 1.5 mA for gm near 23 mS, which also sets the output pole.
* The drain takes the outer diffusion strips so that the output carries the smaller junction.
XM1 vdd inp outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=12 ad=16.24 as=13.92 pd=116.06 ps=99.48
XM2 vdd inn outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=96 nf=12 ad=16.24 as=13.92 pd=116.06 ps=99.48

* Sink mirror
* one 4 um finger at 12.5 uA/um
XM3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 30 units for 1.5 mA each, vdsat near 0.15 V at tt and 0.21 V at the low-resistor crossing
* L is cut to 0.35 um instead of widening, because a wider drain junction costs output bandwidth.
XM4 outp ibias vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XM5 outn ibias vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
.ends sf_buffer
