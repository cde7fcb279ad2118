* Constant-gm bias with a Vgs/R branch for the doubler and the detector, start-up, power-down and the vb and vcm replicas
.subckt bias_gen vdd vss en ib_det ib_ftd ib_g1 ib_g2 ib_g3 ib_sf ib_ol vb vcm

* enable inverter
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives switch gates only
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives switch gates only

* beta multiplier, K = 4
* NMOS fingers are all 1.6 um wide, so every n1 mirror ratio is a finger count
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=10 ad=2.32 as=2.784 pd=18.9 ps=22.68 $ 50 uA at Vov near 0.2 V, L 2 for square law
XMN2 p1 n1 nr vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=40 ad=9.28 as=9.744 pd=75.6 ps=79.38 $ four times XMN1
XRB nr vss sky130_fd_pr__res_generic_po w=4 l=161.4 $ about 1.97 kohm for 50 uA at tt, load poly and width
XMP1 s1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit, low Vov for cascode headroom
* the diode is taken at the cascode drain, so p1 needs no more headroom than a plain mirror
XMP1C p1 pcas s1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit, wide for low Vsg
XMP2 s2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit
XMP2C n1 pcas s2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit

* cascode gate bias
XMB1 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ leaves about 0.2 V across the mirror units
XMB2 pcas n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=5 ad=1.392 as=1.392 pd=11.34 ps=11.34 $ 25 uA

* Vgs/R branch for the doubler
* The doubler's cascodes leave saturation once its load drop nears their threshold. The
* constant-gm current rises 1.46 times at ss, 85 C and low resistors, so ib_ftd and the vb
* replica take a current of XMR1's Vgs over poly instead, whose drop across RL moves far less.
* XMR1 is biased from p1, so this loop starts with the beta multiplier and has no zero state.
XMR3 sense p1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ about 2.7 uA
XMR1 sense rtop vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 2 uA/um, Vgs near 0.71 V at tt
XMR2 p2 sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low gm, loop unity gain 12 to 20 MHz
XCR vss sense vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 0.85 pF, dominant pole, over 70 degrees of phase margin
XMQ1 sq p2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit
XMQ1C p2 pcas sq vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit
XMQ2 sx p2 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit
XMQ2C rtop pcas sx vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit
* Mostly high_po, whose smaller temperature coefficient keeps ib_ftd at ss and 85 C near the
* constant-gm value. An all-generic_po resistor would hold the load drop better, at 3% more noise there.
XRX1 rtop rmid sky130_fd_pr__res_generic_po w=2 l=83.9 $ about 2.1 kohm
XRX2 rmid vss vss sky130_fd_pr__res_high_po w=2 l=73.7 $ about 12.2 kohm, 50 uA at tt with XRX1

* gate filter of the Vgs/R outputs, about 4 MHz, keeps the loop's noise out of ib_ftd and vb
XRF p2 p2f vss sky130_fd_pr__res_high_po w=0.35 l=19.56 $ 20 kohm
XCF vdd p2f vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ about 2 pF of gate area

* reference outputs, 50 uA each
XMO1 so1 p2f vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit, Vgs/R
XMO1C ib_ftd pcas so1 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit
XMO2 so2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit
XMO2C ib_g1 pcas so2 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit
XMO3 so3 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit
XMO3C ib_g2 pcas so3 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit
XMO4 so4 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit
XMO4C ib_g3 pcas so4 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit
XMO5 so5 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 50 uA unit
XMO5C ib_sf pcas so5 vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ cascode unit

* offset loop reference, one unit finger of the constant-gm current
XMO6 so6 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of XMO2, 6.25 uA
XMO6C ib_ol pcas so6 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one cascode finger

* detector current, 1/16 of the Vgs/R current
* The copy is one whole unit finger and the halving is an NMOS finger count, because a
* half-width PMOS finger carries about 13% more than half a unit.
XMDP sdet p2f vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of XMO1, 6.3 uA
XMDPC ndet pcas sdet vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one cascode finger
XMDN ndet ndet vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=2 nf=4 ad=0.928 as=1.392 pd=7.56 ps=11.34 $ 1.6 um fingers, L 2 for square law
XMDS ib_det ndet vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56 $ half of XMDN, low Vdsat under det_bias's diode

* vb replica, doubler gate over its tail level
XMV1 sv p2f vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ two units, 100 uA, Vgs/R like ib_ftd
XMV1C vb pcas sv vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ two cascode units
XMV2 vb vb vt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two doubler fingers at its 12.5 uA/um
* The replica carries the doubler's Vgs/R current, so the tails sit at 0.28 to 0.32 V at every corner, low resistors included
XRV vt vss sky130_fd_pr__res_generic_po w=2 l=125 $ about 3.1 kohm, 0.3 V at tt

* vcm replica
* The switch is L 0.25, because at L 0.15 it leaks about 1 uA into the vcm clamp at ff and 85 C.
XMC1 vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ about 80 ohm, part of the 2.3 kohm
XRC vtop vcm sky130_fd_pr__res_generic_po w=4 l=181.6 $ with XMC1, vcm at vdd - 0.3 V at tt, load poly
XMC2 vcm n1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=25 ad=6.032 as=6.032 pd=49.14 ps=49.14 $ 125 uA, a tenth of the half tail

* start-up
XMS1 kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 3 uA
XMS2 kick n1 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 nf=2 ad=0.464 as=0.928 pd=3.78 ps=7.56 $ 10 uA, overrides XMS1 once n1 is up
* pcas is pulled down with p1, otherwise the parked cascodes would block the loop from starting
XMS3 p1 kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 120 uA with kick at vdd
XMS4 pcas kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 120 uA with kick at vdd

* power-down clamps
XMP3 p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds a gate node
XMP4 pcas en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds a gate node
XMN3 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds a gate node
XMN4 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, holds the start-up off
XMN5 vb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, discharges the vb filter
XMN6 vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, XMC1 is off
XMP5 p2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds a gate node
XMN7 sense enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the Vgs/R loop off
XMP6 p2f en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, does not wait for the filter
XMN8 ndet enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, only holds a gate node
XMP7 ib_det en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds det_bias's diode off

* block mirror inputs
* Without these the diodes in the blocks decay on subthreshold current, which their
* wide mirrors multiply into microamps. ib_ftd also drains the doubler's tail-gate filter.
XMN9 ib_ftd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMN10 ib_g1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMN11 ib_g2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMN12 ib_g3 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMN13 ib_sf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMN14 ib_ol enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

.ends bias_gen
