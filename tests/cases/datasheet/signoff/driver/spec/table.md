| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Driver alone, q rising 50% to the 10 pF capacitor rising 50% of VDDH, q driven by a copy of the latch's output devices | at most 1.2 | 0.91 | ns | ss_hot | 0.61 | 0.91 | met |
| Driver alone, q falling 50% to the capacitor falling 50% of VDDH, same source | at most 1.2 | 1.17 | ns | ss_hot | 0.8 | 1.17 | met |
