| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain \| at 1 kHz | at least 60 | 59.1 | dB | fast | 59.1 | 59.1 | missed on the schematic |
| start-up after the ramp | at most 5 | 0.02 | us | fast ramp_us=0 | 0 | 0.02 | met on the schematic |
| open-loop gain \| at 1 kHz | at least 76 | 59.1 | dB | fast | 59.1 | 59.1 | missed on the schematic |
