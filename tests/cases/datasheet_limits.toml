# Limits for the datasheet table tests
kind = "models"

[[corner]]
name = "slow"
process = "ss"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "fast"
process = "ff"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 26
unit = "dB"
about = "Mid-band gain"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 3.5
unit = "nV/rtHz"

[[spec]]
name = "ratio"
figure = "ac.idet_ratio"
min = 0.3
max = 0.85

[[spec]]
name = "op1db_mismatch"
figure = "compression.op1db_mvppd"
min = 400
unit = "mVppd"
samples = 3

[[spec]]
name = "power"
figure = "power.total_mw"
max = 43
unit = "mW"
corners = ["tt"]

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 1.0
unit = "dB"

[[spec]]
name = "hold_slack"
figure = "flow.hold_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "one flow run"
about = "Worst hold slack"
