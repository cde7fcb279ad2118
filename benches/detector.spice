* MOS plasma-wave detector, bench model
*
* A voltage source behind the channel resistance. The channel conductance
* follows a soft overdrive, gch ~ vov = nvt ln(1 + exp((vg - vth) / nvt)), and
* the responsivity is d ln(gch)/dVg of that channel, which is the open-drain
* equation of the 130 nm receiver paper (Section 2, equation (2)). In the
* current-driven mode it is divided by (1 - id/isat), equation (4), with isat
* following vov^2. The loading factor 1/(1 + rch/zl) is not computed, it arises
* from rch against the readout's own input impedance.
*
* stim is the incident amplitude in V^2, from the deck. id is the drain current
* that the readout delivers into det, sensed here, so a dead or stuck source
* changes the signal. rch is noiseless, because the noise row leaves the
* channel out.

.param det_vth=0.3 det_nvt=0.04 det_vg0=0.4 det_rch0=300 det_isat0=6.25u

* Window of id/isat in which the current-driven mode is taken as valid
.param det_ratio_min=0.3 det_ratio_max=0.85
.csparam det_ratio_min={det_ratio_min}
.csparam det_ratio_max={det_ratio_max}

.func det_vov(vg) {det_nvt * ln(1 + exp((vg - det_vth) / det_nvt))}
.func det_slope(vg) {1 / (1 + exp((det_vth - vg) / det_nvt))}
.func det_resp(vg) {det_slope(vg) / det_vov(vg)}
.func det_isat(vg) {det_isat0 * (det_vov(vg) / det_vov(det_vg0)) ** 2}
.func det_rch(vg) {det_rch0 * det_vov(det_vg0) / det_vov(vg)}

* Incident amplitude that gives vpp at the open circuit with a drain current id
.func det_incident(vpp, vg, id) {vpp * (1 - id / det_isat(vg)) / det_resp(vg)}

.subckt detector det stim voc ratio vg=0.4

rch det channel {det_rch(vg)} noisy=0
vsense channel voc 0

* Sensed drain current over 20 ns, so that the baseband signal current through
* rch does not modulate the responsivity
bcurrent sensed 0 v = i(vsense)
rfilter sensed filtered 1k noisy=0
cfilter filtered 0 20p
bratio ratio 0 v = v(filtered) / {det_isat(vg)}

* Clipped below 0.9 isat, where the triode equation stops holding
bresponse voc 0 v = v(stim) * {det_resp(vg)} / (1 - min(max(v(ratio), 0), 0.9))

.ends detector
