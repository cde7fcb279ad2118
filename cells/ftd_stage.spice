* Single-ended Battjes ft doubler with AC-coupled outputs
.subckt ftd_stage vdd vss ibias in vb vbq retp retn outp outn

* doubler core, four equal low-threshold devices, about 2.7 mA each
* 216 um in 54 fingers of 4 um, about 12.5 uA/um, which the vb replica in bias_gen copies.
* The kit's lvt flicker fit is some 2000 times lower than nfet_01v8's at 100 MHz, so the
* devices' noise is thermal, and W is set by the input pole rather than by gate area.
XM1 cn in sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=216 nf=54 ad=31.32 as=32.48 pd=231.66 ps=240.24
XM2 cp g23 sa vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=216 nf=54 ad=31.32 as=32.48 pd=231.66 ps=240.24
XM3 cn g23 sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=216 nf=54 ad=31.32 as=32.48 pd=231.66 ps=240.24
XM4 cp vbq sb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=216 nf=54 ad=31.32 as=32.48 pd=231.66 ps=240.24

* cascodes
* Regular threshold at L 0.2: M1 to M4 now have the low threshold, so the cascodes' higher
* Vgs leaves both them and M1 to M4 about 0.2 V above Vdsat at ss, 85 C and low resistors.
* Their gds at the hot crossings is 40 to 60% below that of the former lvt cascodes, and so
* is the supply ripple that the loads push through to the sources and on to the input gate
* through M1's Cgd.
* 12.5 um fingers, because every finger is a device in the extracted netlist
XMCN dn vcas cn vss sky130_fd_pr__nfet_01v8 L=0.2 W=200 nf=16 ad=29 as=32.625 pd=204.64 ps=230.22
XMCP dp vcas cp vss sky130_fd_pr__nfet_01v8 L=0.2 W=200 nf=16 ad=29 as=32.625 pd=204.64 ps=230.22

* cascode gate filter
* vcas draws no DC current, so it sits at vdd and keeps the headroom of gates tied to vdd.
* About 46 kohm into 11.4 pF, a corner near 0.3 MHz and 0.54 us of settling. The capacitor
* is about 20 times the cascodes' own gate capacitance, so their Cgd to the rippling loads
* moves vcas by about 1% at 100 MHz.
XRC vdd vcas vss sky130_fd_pr__res_high_po w=0.35 l=45
* 28 um fingers, the tallest that LU.2 allows with a tap bar at both ends of the row, as
* every finger is a device in the extracted netlist
XCC vss vcas vss vss sky130_fd_pr__nfet_01v8 L=1 W=1400 nf=50 ad=203 as=211.12 pd=1414.5 ps=1471.08

* loads, about 102 ohm, 134 um^2 each for matching
* Each load carries a whole tail. RL scales with the tail current, so the load drop at ss,
* 85 C, 1.71 V and low resistors stays near 0.6 V, where the cascodes need it.
XRLN vdd dn sky130_fd_pr__res_generic_po w=8 l=16.8
XRLP vdd dp sky130_fd_pr__res_generic_po w=8 l=16.8

* tails from the 50 uA diode
* 48 fingers of 12 um against one of 5 um, about 5.4 mA at the tails' 0.3 V. The fingers
* are wide because every finger is a device in the extracted netlist; they carry some 5%
* more current per um than the diode's, so W is 576 rather than 600.
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA sa tgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=576 nf=48 ad=83.52 as=87 pd=589.92 ps=614.5
XMTB sb tgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=576 nf=48 ad=83.52 as=87 pd=589.92 ps=614.5

* tail gate filter
* The diode's noise reaches the output through the unequal gate impedances of the two pairs,
* so the tail gates sit behind about 3 MHz of RC.
* 20 kohm
XRT ibias tgate vss sky130_fd_pr__res_high_po w=0.35 l=19.56
* about 2.6 pF of gate area, 11 fingers of 28 um
XCT vss tgate vss vss sky130_fd_pr__nfet_01v8 L=1 W=308 nf=11 ad=48.72 as=48.72 pd=339.48 ps=339.48

* g23 bias, about 50 kohm
XRG23 vbq g23 vss sky130_fd_pr__res_high_po w=0.35 l=50.37

* vb filter
* About 7.4 kohm into 33 pF keeps vbq's settling at the former 0.24 us, and the larger
* capacitor takes vbq's own impedance at 100 MHz below 50 ohm.
XRB vb vbq vss sky130_fd_pr__res_high_po w=0.35 l=6.5
* L 1 um keeps the channel resistance, and its noise, low at 100 MHz
* 28 um fingers, as XCC's
XCB vss vbq vss vss sky130_fd_pr__nfet_01v8 L=1 W=4200 nf=150 ad=609 as=617.12 pd=4243.5 ps=4300.08

* output coupling to the gain chain
* 1 pF each, bottom plate on the doubler side
XCP outp dp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn dn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* 50 kohm returns, each on its own port
XRP outp retp vss sky130_fd_pr__res_high_po w=0.35 l=50.37
XRN outn retn vss sky130_fd_pr__res_high_po w=0.35 l=50.37
.ends ftd_stage
