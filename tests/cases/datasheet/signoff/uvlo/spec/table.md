| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The lockout alone, VDDH where ok falls on a slow sweep down | at least 2.8, at most 3.9 | 3.64 | V | ss_cold | 3.05 | 3.64 | met |
| The lockout alone, VDDH where ok rises on the slow sweep back up | at most 4.4 | 4.11 | V | ss_cold | 3.46 | 4.11 | met |
| The project's own row: the lockout alone, the assert on 20 mismatch samples at each slow corner | at least 2.8, at most 3.9 | 3.7033 | V | ss_cold sample 16 | 3.0193 | 3.7033 | met |
| The project's own row: the lockout alone, the release on 20 mismatch samples at each slow corner | at most 4.4 | 4.1757 | V | ss_cold sample 3 | 3.419 | 4.1757 | met |
| The project's own row: the lockout alone, release less assert on 20 mismatch samples at each slow corner | at least 0.1 | 0.3602 | V | ss_cold sample 14 | 0.3602 | 0.5429 | met |
