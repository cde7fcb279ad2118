* MOS plasma-wave detector, bench model
*
* The detector is a voltage source behind its channel resistance. Its
* open-circuit voltage follows the current-driven responsivity equation,
*   voc = a / (vov * (1 - id/isat)),
* which is the open-drain one, a / vov, at id = 0. a is the incident amplitude,
* driven onto stim by the deck in V^2. The drain current id is the one that the
* readout delivers into det, sensed here, so a dead or stuck current source
* changes the signal. The loading factor 1/(1 + rch/zl) is not computed: it
* arises from rch against the readout's own input impedance.
*
* rch is noiseless because the noise row refers the readout's noise to the
* detector and excludes the channel. The gate bias vgdet is the deck's.

.param det_vth=0.3 det_nvt=0.04 det_isat=6.25u

* Overdrive, kept positive below threshold by a soft knee
.func det_vov(vg) {det_nvt * ln(1 + exp((vg - det_vth) / det_nvt))}

* Incident amplitude that gives a swing of vpp at drain current id
.func det_incident(vpp, id) {vpp * det_vov(vgdet) * (1 - id / det_isat)}

.subckt detector det stim voc vg=0.4 rch=300

rch det channel {rch} noisy=0
vsense channel voc 0

* Bias current for the responsivity, filtered over 20 ns so that the baseband
* signal current through rch does not modulate it
bcurrent sensed 0 v = i(vsense)
rfilter sensed filtered 1k noisy=0
cfilter filtered 0 20p

* Clipped below isat, where the triode equation stops holding
bresponse voc 0 v = v(stim) / {det_vov(vg)} / (1 - min(max(v(filtered), 0), {0.9 * det_isat}) / {det_isat})

.ends detector
