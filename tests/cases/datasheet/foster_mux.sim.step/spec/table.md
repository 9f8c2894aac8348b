| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| step settled within 1 mV | at most 300 | 163.5 | ns | ss_cold | 120.5 | 163.5 | met on the schematic |
| open-loop DC gain | at least 66 | 80.25 | dB | ss_cold | 80.25 | 81.5 | met on the schematic |
| held sample droop | at most 1 | 0.4 | mV | ss_cold | 0.18 | 0.4 | met on the schematic |
| held sample droop at tt | at most 1 | 0.4 | mV | ss_cold | 0.18 | 0.4 | met on the schematic |
| offset from mismatch | at most 2.5 | 1.99 | mV | tt, sigma of 40 samples | 1.99 | 1.99 | met on the schematic |
