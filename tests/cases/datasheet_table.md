| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SFDR with DEM and MNC off | at least 50 | 62.424 | dBc | ss_cold | 62.424 | 63.538 | met on the schematic |
| Correction DAC DNL under mismatch | at most 0.5 | 0.44 | LSB | ss_cold sample 1 | 0.05 | 0.44 | met on the schematic |
| SNDR after MNC (model) | at least 56 | 57.1 | dB | tt sample 2 | 57.1 | 59.9 | met |
| Failures of the logic bench | at most 0 | 0 |  | tt | 0 | 0 | met |
