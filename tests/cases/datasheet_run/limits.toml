# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85

# ROWS
[[spec]]
name = "bandwidth"
figure = "closed_loop.bw_mhz"
min = 3
unit = "MHz"
about = "Closed-loop bandwidth"

[[spec]]
name = "shift"
figure = "cm_shift.shift_mv"
max = 10
unit = "mV"
about = "Output common-mode shift"

[[spec]]
name = "margin"
figure = "dm_loop.pm_deg"
min = 45
unit = "deg"
about = "Differential-loop phase margin"

[[spec]]
name = "hd3"
figure = "hd3.hd3_dbc"
max = -50
unit = "dBc"
about = "HD3 at 1 Vpp"

[[spec]]
name = "model_bw"
figure = "model.bw_err_pct"
max = 10
unit = "%"
about = "Model bandwidth error"
