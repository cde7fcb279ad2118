* Whole-circuit fixture: readout, detector, enable buffers and output loads
*
* The deck drives vdd, en_in, idet_in, acq_in and stim, and sets vgdet.

.include benches/operating.spice
.include cells/readout.spice
.include benches/detector.spice

* Enables through kit buffers, so no ideal source drives an analog block
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_idet idet_in 0 0 vdd vdd en_idet sky130_fd_sc_hd__buf_2
xbuf_acq acq_in 0 0 vdd vdd acquire sky130_fd_sc_hd__buf_2

xdetector det stim voc ratio detector vg={vgdet}
xdut vdd 0 en en_idet acquire det outp outn readout

* Next-stage load on each output
cload_p outp 0 200f
cload_n outn 0 200f
