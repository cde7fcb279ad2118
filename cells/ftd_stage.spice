* Single-ended Battjes ft doubler with AC-coupled outputs
.subckt ftd_stage vdd vss ibias in vb vbq vcm outp outn

* doubler core, four equal devices, about 2.3 mA each
* 200 um in 40 fingers of 5 um, about 12 uA/um. The kit's flicker noise still
* dominates at 100 MHz, so gate area is bought up to what the input pole allows.
XM1 cn in sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM2 cp g23 sa vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM3 cn g23 sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XM4 cp vbq sb vss sky130_fd_pr__nfet_01v8 L=0.15 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* cascodes
* Without them the Miller multiple of M1's gate-drain overlap is over half the input capacitance.
* They also lift the doubler's ro off the load, so RL drops to about 120 ohm. Their gates sit on
* vdd, and a gate divider below vdd leaves M1 to M4 in triode at ss and 85 C.
* Low-threshold devices, because at ss, 85 C and low resistors the constant-gm currents rise
* 1.46 times and a regular cascode's Vgs, body effect included, left M1 to M4 0.18 V.
XMCN dn vdd cn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMCP dp vdd cp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* loads, about 120 ohm, 160 um^2 each for matching
XRLN vdd dn sky130_fd_pr__res_generic_po w=8 l=20
XRLP vdd dp sky130_fd_pr__res_generic_po w=8 l=20

* tails from the 50 uA diode
* 100 fingers against one, same finger width. At 0.3 V of drain they carry about 4.6 mA, which
* gives about 31 mS per device. Leave them short of 5 mA: at ss, 85 C and low resistors the
* cascodes keep only about 60 mV above their Vov.
XMB ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTA sa tgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58
XMTB sb tgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=500 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58

* tail gate filter
* The diode's noise reaches the output through the unequal gate impedances of the two pairs,
* so the tail gates sit behind about 3 MHz of RC.
* 20 kohm
XRT ibias tgate vss sky130_fd_pr__res_high_po w=0.35 l=19.56
* about 2.5 pF of gate area
XCT vss tgate vss vss sky130_fd_pr__nfet_01v8 L=1 W=300 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64

* g23 bias, about 50 kohm
XRG23 vbq g23 vss sky130_fd_pr__res_high_po w=0.35 l=50.37

* vb filter
* 20 kohm
XRB vb vbq vss sky130_fd_pr__res_high_po w=0.35 l=19.56
* about 12 pF of gate area; L 1 um keeps the channel resistance, and its noise, low at 100 MHz
XCB vss vbq vss vss sky130_fd_pr__nfet_01v8 L=1 W=1400 nf=70 ad=203 as=208.8 pd=1420.3 ps=1460.88

* output coupling to the gain chain
* 1 pF each, bottom plate on the doubler side
XCP outp dp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCN outn dn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* 50 kohm to vcm
XRP outp vcm vss sky130_fd_pr__res_high_po w=0.35 l=50.37
XRN outn vcm vss sky130_fd_pr__res_high_po w=0.35 l=50.37
.ends ftd_stage
