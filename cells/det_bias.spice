* Detector drain current source with enable, coupling capacitor and gate bias
.subckt det_bias vdd vss en ibias det gate vbq

* reference diode, matched to the source
XMD ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* gate filter, about 0.5 MHz
* 100 kohm plus the diode's 1/gm into 2 pF
XRF ibias bias vss sky130_fd_pr__res_high_po w=0.35 l=101.7
* 2 pF, inverted by the 1.3 V gate drive
XCF vdd bias vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* 3.1 uA source, gm/Id near 8, 96 um^2 for matching
XMS mid bias vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* about 1 pF from the source's drain to vss
* Without it mid follows about half the supply ripple at 100 MHz through the source's
* junction and overlap capacitance, and the cascode passes that to det as signal current.
XCM vss mid vss vss sky130_fd_pr__nfet_01v8 L=10 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* steering cascodes
* The current is steered, never stopped, so the source stays saturated and its filtered gate
* takes no charge when en toggles. Bodies sit on their own source to keep the source's headroom.
* to the detector, wide for a low vsg, drain shared to halve its capacitance on det
XMC det on mid mid sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* to ground while disabled
XMX vss off mid mid sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* enable buffer
* on is low when en is high
* The PMOS are L 0.25, because at L 0.15 the one that is off while disabled leaks about
* 50 nA at ff and 85 C. They are 1.5 times wider to keep the edges even.
XMI1N on en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI1P on en vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMI2N off on vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2P off on vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* coupling and gate bias
* 1.5 pF, bottom plate on det
XCC gate det sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* 10 kohm
XRG gate vbq vss sky130_fd_pr__res_high_po w=0.35 l=9.29
.ends det_bias
