* Offset-cancellation loop: integrates the output offset onto the far ends of the doubler's coupling returns
.subckt offset_loop vdd vss en acquire ibias outp outn vcm retp retn

* enable and acquire inverters
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMAP acqb acquire vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN acqb acquire vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias, 6.25 uA from bias_gen, 2.08 uA a unit finger
XMB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMB1 pb ibias vss vss sky130_fd_pr__nfet_01v8 W=6 L=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=18 L=2 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16
* The PMOS copies are wide and would leak tens of nA with pb floating near threshold
XMB3 pb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense low-pass
* 40 kohm into the pair's gate capacitance, about 6 MHz, keeps the data out of the integrator
* and loads the outputs with a resistor rather than with the pair
XRSP outp sp vss sky130_fd_pr__res_high_po w=0.35 l=40
XRSN outn sn vss sky130_fd_pr__res_high_po w=0.35 l=40

* integrator, a five-transistor OTA with its N side and its mirror output split 1:3
* The regular nfet has the kit's best threshold matching (3.4 mV um against 10.9 for the lvt
* pfet) and works in weak inversion down to the 0.54 V output level of the low-resistor crossing.
* The pair's offset, about 0.4 mV sigma between the sides, is the loop's residual.
XMTU ct ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ about 1.2 uA
XM1 d1 sp ct vss sky130_fd_pr__nfet_01v8 W=40 L=3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 120 um^2 a side
XM2A y2a sn ct vss sky130_fd_pr__nfet_01v8 W=10 L=3 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a quarter, always on x
XM2B y2b sn ct vss sky130_fd_pr__nfet_01v8 W=30 L=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ on x only while acquiring
* L 8 keeps the mirror in moderate inversion, so its mismatch reaches the input at about a third
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XM4A y4a d1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4B y4b d1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=8 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 3.5 pF, bottom plate on vr so that x follows vr while the bias starts
XCI x vr sky130_fd_pr__cap_mim_m3_1 w=41.5 l=41.5
XMCR x enb vr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset while en is low

* output steering
* The OTA's currents never change. Acquire and hold only move its output branches between x
* and a dummy node (vd) that follows x, so leaving the fast mode or a hold puts no charge on XCI.
XMSA y4a run x vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSB y2a run x vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSC y4a runb vd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSD y2a runb vd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSE y4b acquire x vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSF y2b acquire x vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSG y4b acqb vd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSH y2b acqb vd vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dummy on x, driven the other way, takes back the channel charge and gate kick of XMSA and XMSB
XMSX x runb x vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integrator reference
* A replica of XM3 at its own density, so x balances where XM4A sees XM3's Vds
XMV1 vr vr vdd vdd sky130_fd_pr__pfet_01v8 W=21 L=8 nf=7 ad=3.48 as=3.48 pd=26.32 ps=26.32
XMV2 vr ibias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* dummy, a unity-gain follower of x
* The steered branches wait at x's own level, so they share no charge with XCI when they come
* back. At vr they gave back about 0.3% of the correction at every release. Its offset, some
* 8 mV sigma, costs 0.03 mV at x.
XMFT ft pb vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=2 nf=2 ad=1.74 as=2.61 pd=12.58 ps=18.87 $ 4.2 uA, over the 1.2 uA the branches can bring
XMFA fa x ft vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFB vd vd ft vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFC fa fa vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFD vd fa vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* correction transconductor
* x and vr sit near 0.55 to 0.71 V, so the pair is PMOS and its currents reach the far ends
* through NMOS mirrors. 12 kohm of degeneration with 14.6 uA tails gives about 30 mV of
* differential range at the far ends, some 500 mV at the output.
XMTA sa2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=2 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMTB sb2 pb vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=2 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMGA da x sa2 vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=1 nf=7 ad=1.392 as=1.392 pd=11.92 ps=11.92
XMGB db vr sb2 vdd sky130_fd_pr__pfet_01v8_lvt W=8.4 L=1 nf=7 ad=1.392 as=1.392 pd=11.92 ps=11.92
XRD sa2 sb2 vss sky130_fd_pr__res_high_po w=0.35 l=12
XMDA da da vss vss sky130_fd_pr__nfet_01v8 W=14 L=2 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMDB db db vss vss sky130_fd_pr__nfet_01v8 W=14 L=2 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMCA retn da vss vss sky130_fd_pr__nfet_01v8 W=14 L=2 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
XMCB retp db vss vss sky130_fd_pr__nfet_01v8 W=14 L=2 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
* The sources return the mirrors' standing current, so vcm carries no DC from the loop
XMFP retp pb vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=2 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32
XMFN retn pb vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=2 nf=7 ad=6.96 as=6.96 pd=50.32 ps=50.32
* 1 kohm against the 50 kohm returns moves the coupling corner by 2%
XRFP vcm retp sky130_fd_pr__res_generic_po w=1 l=20.5
XRFN vcm retn sky130_fd_pr__res_generic_po w=1 l=20.5

* window detector
* Each output is compared with its own 200 kohm average less about 90 mV, so a static offset
* never holds the loop and cannot latch it in a hold. The lowest of the four gates takes the
* 1 uA tail, and XMWC trips against XMWH once an output dips about 100 mV below its average.
XRCP outp rp vss sky130_fd_pr__res_high_po w=0.35 l=200
XRCN outn rn vss sky130_fd_pr__res_high_po w=0.35 l=200
XMCP vdd rp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMCN vdd rn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLP rp ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN rn ibias vss vss sky130_fd_pr__nfet_01v8 W=1 L=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWT sw pb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMW1 dsig outp sw vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMW2 dsig outn sw vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMW3 vss rp sw vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMW4 vss rn sw vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMWD dsig dsig vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWC h dsig vss vss sky130_fd_pr__nfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMWH h pb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMHR h enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold stretcher
* About 150 ns of hangover keeps the loop off the coupling's recovery after a strong burst
XMH1 hb h vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH2 hb h vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMST hs hb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSU hs pb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHC vss hs vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMH3 hsb hs vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH4 hsb hs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH5 quiet hsb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH6 quiet hsb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* run while acquiring or quiet
XMN1 nor1 acquire vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 runb quiet nor1 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 runb acquire vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN4 runb quiet vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR1 run runb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 run runb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends offset_loop
