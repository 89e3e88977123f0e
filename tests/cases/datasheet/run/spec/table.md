| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain at every code | at most 2 | 1.5 | dB | ss_cold | 1.25 | 1.5 | met on the schematic |
