# limits for the margin table's tests
[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[spec]]
name = "gain"
figure = "tuning.gain_min_per_v"
min = 4
unit = "1/V"
about = "a row with a least value"

[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -35
unit = "dBc"
corners = ["tt"]
about = "a negative limit"

[[spec]]
name = "wrong"
figure = "divider.wrong_ratios"
max = 0
unit = "cases"
corners = ["tt"]
about = "a limit of zero"

[[spec]]
name = "untrimmed"
figure = "phases.duty_raw_err_pct"
unit = "%"
corners = ["tt"]
about = "no limit"

[[spec]]
name = "slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "not built in either run"
