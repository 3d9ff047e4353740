| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The lockout alone, VDDH where ok falls on a slow sweep down | at least 2.8, at most 3.9 | 3.64 | V | ss_cold | 3.05 | 3.64 | met |
| The lockout alone, VDDH where ok rises on the slow sweep back up | at most 4.4 | 4.11 | V | ss_cold | 3.46 | 4.11 | met |
