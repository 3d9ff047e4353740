| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Core alone, in rising 50% to q rising 50% of VDDH, trim code 0, q and qb each loaded with a copy of the first driver stage | at most 1.5 | 1.1219 | ns | ss_hot | 0.62086 | 1.1219 | met |
| Core alone, in falling 50% to q falling 50% of VDDH, trim code 0, same loads | at most 1.5 | 1.3853 | ns | ss_cold | 0.74726 | 1.3853 | met |
