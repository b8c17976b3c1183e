| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain \| at 1 kHz | at least 60 | 62.5 | dB | typ | 62.5 | 62.5 | met |
| phase margin | at least 45 |  | deg |  |  |  | not measured |
| cancelled SNDR (model) | at least 70 | 71.25 | dB | typ | 71.25 | 71.25 | met |
| offset sigma | at most 8 | 5.5 | mV | typ, sigma of 3 samples | 5.5 | 5.5 | met |
| offset, mean and 3 sigma | at least -30, at most 30 | -20.1 | mV | typ, 3sigma of 3 samples | -20.1 | 12.3 | met |
| gain error after trim | at least -0.3, at most 0.3 | -0.2 | % | typ sample 2 | -0.2 | 0.1 | met |
| start-up after the ramp | at most 5 | 0.04 | us | typ ramp_us=0.1 | 0 | 0.04 | met |
| gain error before trim | no limit | -1.2 | % | typ | -1.2 | -1.2 | measured (stretch) |
| open-loop gain \| at 1 kHz | at least 76 | 80 | dB | typ | 80 | 80 | met |
