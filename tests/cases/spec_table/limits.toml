kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = 85

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 60
unit = "dB"
about = "open-loop gain | at 1 kHz"

[[spec]]
name = "margin"
figure = "amp.pm_deg"
min = 45
unit = "deg"
corners = ["typ"]
reason = "a case with one corner"
about = "phase margin"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 70
unit = "dB"
about = "cancelled SNDR (model)"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 8
unit = "mV"
samples = 3
statistic = "sigma"
about = "offset sigma"

[[spec]]
name = "threshold"
figure = "amp.offset_mv"
min = -30
max = 30
unit = "mV"
samples = 3
statistic = "3sigma"
about = "offset, mean and 3 sigma"

[[spec]]
name = "trimmed"
figure = "trim.error_pct"
min = -0.3
max = 0.3
unit = "%"
corners = ["typ", "fast"]
samples = 2
about = "gain error after trim"

[[spec]]
name = "start"
figure = "amp.start_us"
max = 5
unit = "us"
at = {ramp_us = [0, 0.1, 10]}
about = "start-up after the ramp"

[[spec]]
name = "untrimmed"
figure = "trim.untrimmed_pct"
stretch = true
unit = "%"
corners = ["typ"]
reason = "a case of a row with no limit"
about = "gain error before trim"

[[spec]]
name = "logic"
figure = "logic_tb.failures"
max = 0
corners = ["typ"]
reason = "a case of a row whose bench is not built"
about = "logic bench failures"
