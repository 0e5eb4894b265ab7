| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Supply power at mid-code | at most 28 | 14.369 | mW | tt | 14.369 | 14.369 | met on the schematic |
| Gain of a -30 dBm 6 GHz tone in a power-up transient, mid-code | at least 8.5, at most 12.5 | 11.059 | dB | tt | 11.059 | 11.059 | met on the schematic |
| Gain of a -30 dBm 6 GHz tone in a power-up transient, mid-code | at least 5 | 11.059 | dB | tt | 11.059 | 11.059 | met on the schematic |
| Time from the supply reaching 95% until the supply current stays within 2% of its final value | at most 1000 | 354.37 | ns | tt | 354.37 | 354.37 | met on the schematic |
| Output peak-to-peak 10 to 20 ns after a small input step, relative to its first 2 ns: no self-oscillation | at most -40 | -73.68 | dB | tt | -73.68 | -73.68 | met on the schematic |
