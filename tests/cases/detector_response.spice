* Bench detector alone: open-circuit voltage for a unit incident amplitude
.include ../../benches/detector.spice
.param vgate=0.4 idrive=0

vstim stim 0 1
idrive 0 det {idrive}
xdetector det stim voc ratio detector vg={vgate}

.control
op
let response = v(voc)
let channel = v(det) - v(voc)
echo "response $&response"
echo "ratio $&v(ratio)"
echo "channel $&channel"
.endc
.end
