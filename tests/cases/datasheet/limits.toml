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
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "inl"
figure = "pi.inl_ps"
max = 2.5
unit = "ps"
about = "interpolator INL"

[[spec]]
name = "margin"
figure = "band.fast_margin_ps"
min = 0
unit = "ps"
about = "fast edge margin"
at = {temp = [-40, 105]}

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 4
unit = "us"
about = "lock time"
corners = ["tt"]
reason = "one corner in this case"

[[spec]]
name = "slack"
figure = "flow.slack_slow_ns"
min = 0
unit = "ns"
about = "logic slack"
corners = ["tt"]
reason = "one corner in this case"
