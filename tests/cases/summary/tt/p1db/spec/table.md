| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input 1-dB compression point at 6 GHz, mid-code | at least -20 | -16.962 | dBm | tt | -16.962 | -16.962 | met on the schematic |
