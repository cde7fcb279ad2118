* Readout front end, top level

.subckt readout vdd vss en en_idet acquire det outp outn

xbias vdd vss en ib_det ib_ftd ib_g1 ib_g2 ib_g3 ib_sf ib_ol vb vcm bias_gen
xdet vdd vss en_idet ib_det det gate vbq det_bias
xftd vdd vss ib_ftd gate vb vbq retp retn a1p a1n ftd_stage
xg1 vdd vss ib_g1 a1p a1n a2p a2n gain_stage
xg2 vdd vss ib_g2 a2p a2n a3p a3n gain_stage
xg3 vdd vss ib_g3 a3p a3n a4p a4n gain_stage
xsf vdd vss ib_sf a4p a4n outp outn sf_buffer
xol vdd vss en acquire ib_ol outp outn vcm retp retn offset_loop

* Wire loads, estimated from the floorplan: blocks abut in a row about 40 um
* apart, about 0.2 fF/um of metal 2 with its neighbours, and twice that on the
* output route to the next block's edge.
cw_det det vss 8f
cw_gate gate vss 6f
cw_a1p a1p vss 8f
cw_a1n a1n vss 8f
cw_a2p a2p vss 8f
cw_a2n a2n vss 8f
cw_a3p a3p vss 8f
cw_a3n a3n vss 8f
cw_a4p a4p vss 8f
cw_a4n a4n vss 8f
cw_outp outp vss 20f
cw_outn outn vss 20f

* The offset loop sits beside the buffer, a 20 um tap from each output, and
* returns to the doubler's coupling resistors along the row, about 80 um.
cw_outp_loop outp vss 4f
cw_outn_loop outn vss 4f
cw_retp retp vss 16f
cw_retn retn vss 16f

* Area capacitance that the kit's models leave out. The 1.5 pF MIM's bottom
* plate is a 27.2 um square of metal 3 at about 12.4 aF/um^2 to substrate,
* with its fringe.
cp_det_mim det vss 10f

* The loop's sense and window resistors, 40 and 200 um of 0.35 um poly from
* each output, of which the output sees about 5 fF at 1 GHz.
cp_outp_loop outp vss 5f
cp_outn_loop outn vss 5f

.ends readout
