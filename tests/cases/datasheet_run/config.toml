include = "tests/cases/datasheet_run/limits.toml"

[[bench]]
name = "closed_loop"
deck = "benches/closed_loop.sp"
as_printed = ["bw_mhz", "gain_pins"]

[models]
no_liberty = "an analog case"

[[spec]]
name = "gain"
figure = "channel.gain_ratio"
min = 0.97
max = 1.03   # both ends
about = "Tone gain over 10 Rin/(Rin + Rs), case #1"

[[spec]]
name = "offset"
figure = "channel.vos_after_mv"
max = 1
unit = "mV"
samples = 3
about = "Offset after trim over mismatch"

[[spec]]
name = "spread"
figure = "channel.vos_before_mv"
stretch = true
samples = 3
statistic = "sigma"
unit = "mV"
about = "Offset before trim, sigma (reported, no limit)"

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 15
unit = "nV/rtHz"
stretch = true
about = "Input noise at 1 MHz"

[[spec]]
name = "comparator"
figure = "comparator.offset_mv"
min = -3
max = 3
unit = "mV"
samples = 3
about = "Comparator offset"

[[spec]]
name = "reset"
figure = "logic.reset_unknowns"
max = 0
corners = ["tt"]
reason = "the logic runs in Icarus"
about = "Unknown outputs after reset"

[[spec]]
name = "setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
reason = "the flow times its own corners"
about = "Setup slack"

[[spec]]
name = "bandwidth_gains"
figure = "closed_loop.bw_mhz"
min = 3
unit = "MHz"
at = {gain = [5, 20], vdd = 1.8}
about = "Closed-loop bandwidth at gains of 5 and 20"
