# Crossing runs

Written by `python -m glecor.crossings` on commit 4f27f0e, with every leaf from cir/ (schematic).
Each block's shortest bench runs once at each crossing of the specification's ranges. A figure outside
its limit is marked *missed*.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ff_lowv_hot | ff | 1.62 V | 85 C | low |
| ff_lowv_cold_highrc | ff | 1.62 V | 0 C | high |
| ss_highv_cold_lowrc | ss | 1.98 V | 0 C | low |
| ss_hot_lowrc | ss | 1.62 V | 85 C | low |
| ff_hot_highrc | ff | 1.98 V | 85 C | high |

| Bench | Block | Figure | Limit | ff_lowv_hot | ff_lowv_cold_highrc | ss_highv_cold_lowrc | ss_hot_lowrc | ff_hot_highrc |
|---|---|---|---|---|---|---|---|---|
| compress | channel | p1db_mv | at least 25 | 32.69 | 39.9 | 39.78 | 33.94 | 50.61 |
| startup | channel | settle_ns | at most 400 | 228.5 | 232.1 | 212.4 | 228.9 | 239.3 |
| startup | channel | margin_ns | at least 0 | 71.55 | 67.95 | 87.65 | 71.05 | 60.65 |
