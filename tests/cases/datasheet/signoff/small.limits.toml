# A cut-down configuration for the results table's tests

kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 0.665
temp = 0

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 40
unit = "mVppd"
about = "inner eye height at the slicer input"
corners = ["ss", "ss_cold"]

[[spec]]
name = "latency"
figure = "lane.latency_ui"
max = 16
unit = "UI"
about = "pad to the 2 GHz demultiplexer edge"
corners = ["ss", "ss_cold"]

[[spec]]
name = "offset_before_trim"
figure = "offset.before_trim_mv"
stretch = true
unit = "mV"
about = "worst offset before trim"
corners = ["ss", "ss_cold"]

[[spec]]
name = "eye_height_wire_doubled"
figure = "lane.eye_height_mv"
min = 30
stretch = true
unit = "mVppd"
about = "eye height with every wire load doubled"
corners = ["ss"]
at = {wire_ff = 0.30}

[[spec]]
name = "prbs_corners"
figure = "lane.prbs_errors"
max = 0
unit = "errors"
about = "bit errors, every corner"

[[spec]]
name = "training"
figure = "model.training_failures"
max = 0
unit = "slicers"
about = "slicers that did not converge"

[[spec]]
name = "flow_setup_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
about = "worst setup slack at the slow corner"
corners = ["tt"]
