| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Verilog-A model against the transistor circuit, \|S21 difference\| at 6 GHz | at most 0.5 | 0.015639 | dB | tt | 0.015639 | 0.015639 | met on the schematic |
