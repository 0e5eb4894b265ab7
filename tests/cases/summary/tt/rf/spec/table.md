| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11, worst from 3.1 to 10.6 GHz, after trim | at most -8 | -10.268 | dB | tt | -10.268 | -10.268 | met on the schematic |
| S21, least from 3.1 to 10.6 GHz, after trim | at least 5 | 8.2923 | dB | tt | 8.2923 | 8.2923 | met on the schematic |
| Noise figure, mean in dB over 3.1 to 10.6 GHz, from .noise | at most 6 | 4.1019 | dB | tt | 4.1019 | 4.1019 | met on the schematic |
| Stability factor mu, least from 0.1 to 30 GHz (mu > 1) | at least 1 | 1.0218 |  | tt | 1.0218 | 1.0218 | met on the schematic |
| Noise figure, band mean (stretch) | at most 5 | 4.1019 | dB | tt | 4.1019 | 4.1019 | met on the schematic (stretch) |
| S11 across the band (stretch) | at most -10 | -10.268 | dB | tt | -10.268 | -10.268 | met on the schematic (stretch) |
| S22, worst from 3.1 to 10.6 GHz at the held code (project row) | at most -10 | -11.898 | dB | tt | -11.898 | -11.898 | met on the schematic |
