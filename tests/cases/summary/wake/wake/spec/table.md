| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply current in standby \| all bias off (test input) | at most 5 | 7.25 | uA | tt | 7.25 | 7.25 | missed on the schematic |
| Time from wake to S21 within 1 dB (test input) | at most 200 | 120.5 | ns | tt | 120.5 | 120.5 | met on the schematic |
