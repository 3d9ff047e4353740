| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Input edges of the PWM test pattern that the gate fails to follow, on the whole macro as drawn and extracted | at most 0 | 0 |  | tt | 0 | 0 | met |
