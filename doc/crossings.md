# Crossing runs

Written by `python -m glecor.crossings --extracted` on commit a26d173, with the drawn leaves extracted (build/merged), the others from cir/.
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
| gmcm | transconductor | gm_eff_1g_ms | at least 5 | 5.097 | 6.687 | 7.172 | 5.533 | 5.184 |
| gmcm | transconductor | pm_deg | at least 45 | 126.6 | 106.9 | 101 | 108.6 | 122.1 |
| cmfb | integrator | pm_deg | at least 45 | 69.55 | 70.16 | 59.85 | 64.96 | 68.77 |
| quad | quad | current_gain | at least 0.5 | 0.566 | 0.5925 | 0.6018 | 0.5778 | 0.5635 |
| corr | channel | gain_vv | at least 15 | 23.18 | 23.74 | 31.99 | 24.14 | 20.44 |
| corr | channel | flatness_db | -3 to 3 | -1.461 | -1.702 | -1.31 | -1.863 | -1.959 |
| compress | channel | p1db_mv | at least 25 | 37.62 | 43.92 | 45.06 | 39.52 | 56.08 |
| startup | channel | settle_ns | at most 400 | 252 | 256.4 | 236.8 | 253.5 | 260.6 |
| startup | channel | margin_ns | at least 0 | 48.05 | 43.55 | 63.25 | 46.45 | 39.35 |
