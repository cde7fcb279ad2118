* Differential source-follower output buffer
.subckt sf_buffer vdd vss ibias inp inn outp outn

* Followers
* 56 um at 1.5 mA for gm near 15 mS and a low enough vgs to keep the sinks above 0.3 V at slow_cold
* The drain takes the outer diffusion strips so that the output carries the smaller junction.
XM1 vdd inp outp vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 nf=8 ad=10.15 as=8.12 pd=72.9 ps=58.32
XM2 vdd inn outn vss sky130_fd_pr__nfet_01v8 L=0.15 W=56 nf=8 ad=10.15 as=8.12 pd=72.9 ps=58.32

* Sink mirror
* one 4 um finger at 12.5 uA/um, the same unit as the gain stage's diode
XM3 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 30 units for 1.5 mA each, vdsat near 0.18 V
* Wider sinks would lower vdsat but their drain junction costs output bandwidth.
XM4 outp ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
XM5 outn ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=30 ad=17.4 as=18.56 pd=128.7 ps=137.28
.ends sf_buffer
