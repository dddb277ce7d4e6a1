# Mismatch runs of the column bench (make mc)

Written by scripts/mc.py from `signoff sim signoff/ankerbit.toml column --corner C --samples N --at vdd=0.7`, one folder a corner under build/mc/; the figures of each sample are bench/column_post.py's on that sample's folder. Fixed seeds: the seed column is the one in the sample's run.sp. Limits: misreads = 0, write_fails = 0, read1_margin_mv >= 30 (every sample); write done <= 25 ns at sf_cold (DR-12; write_ns: WWL rise to the cell's flip).

| corner | samples run | measured | failed runs | misreads | write failures | worst read-1 margin (mV) | worst access (ns) | worst write (ns) |
|---|---|---|---|---|---|---|---|---|
| fast_hot | 50 | 40 | 10 | 0 | 0 | 226.8 (sample 38) | 7.910 (sample 1) | 0.613 (sample 10) |

| corner | sample | seed | misreads | write_fails | read1_margin_mv | access_ns | write_ns | trip_mv | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| fast_hot | 1 | 1 | 0 | 0 | 256.4 | 7.910 | 0.602 | 321.5 | 242.4 |
| fast_hot | 2 | 2 | 0 | 0 | 248.9 | 7.547 | 0.577 | 342.2 | 240.9 |
| fast_hot | 3 | 3 | 0 | 0 | 260.0 | 7.773 | 0.568 | 318.3 | 254.2 |
| fast_hot | 4 | 4 | 0 | 0 | 256.3 | 7.892 | 0.602 | 323.7 | 262.1 |
| fast_hot | 5 | 5 | 0 | 0 | 262.0 | 7.760 | 0.510 | 330.2 | 264.5 |
| fast_hot | 6 | 6 | 0 | 0 | 235.2 | 7.813 | 0.582 | 341.4 | 245.7 |
| fast_hot | 7 | 7 | 0 | 0 | 252.4 | 7.520 | 0.485 | 330.0 | 267.9 |
| fast_hot | 8 | 8 | 0 | 0 | 241.8 | 7.365 | 0.536 | 349.8 | 278.5 |
| fast_hot | 9 | 9 | 0 | 0 | 244.5 | 7.352 | 0.598 | 347.0 | 273.1 |
| fast_hot | 10 | 10 | 0 | 0 | 264.7 | 7.314 | 0.613 | 321.4 | 263.3 |
| fast_hot | 11 | 11 | 0 | 0 | 267.0 | 7.896 | 0.555 | 314.4 | 270.6 |
| fast_hot | 12 | 12 | 0 | 0 | 265.9 | 7.400 | 0.606 | 321.7 | 266.7 |
| fast_hot | 13 | 13 | failed: doAnalyses: TRAN:  Timestep too small; time = 6.56047e-07, timestep = 6.25e-22: trouble with node "xpclk.net4" | | | | | | |
| fast_hot | 14 | 14 | failed: doAnalyses: TRAN:  Timestep too small; time = 8.55861e-07, timestep = 6.25e-22: trouble with node "xpck.net1" | | | | | | |
| fast_hot | 15 | 15 | 0 | 0 | 267.2 | 7.808 | 0.589 | 320.6 | 254.8 |
| fast_hot | 16 | 16 | failed: doAnalyses: TRAN:  Timestep too small; time = 3.5611e-07, timestep = 6.25e-22: trouble with node "xpck.net1" | | | | | | |
| fast_hot | 17 | 17 | failed: doAnalyses: TRAN:  Timestep too small; time = 4.55835e-07, timestep = 6.25e-22: trouble with node "xpclk.net4" | | | | | | |
| fast_hot | 18 | 18 | 0 | 0 | 263.8 | 7.681 | 0.578 | 330.9 | 290.2 |
| fast_hot | 19 | 19 | 0 | 0 | 251.1 | 7.852 | 0.576 | 327.9 | 289.7 |
| fast_hot | 20 | 20 | 0 | 0 | 256.7 | 7.849 | 0.589 | 332.5 | 253.9 |
| fast_hot | 21 | 21 | 0 | 0 | 264.7 | 7.641 | 0.470 | 326.2 | 290.7 |
| fast_hot | 22 | 22 | 0 | 0 | 245.0 | 7.325 | 0.590 | 328.4 | 266.5 |
| fast_hot | 23 | 23 | 0 | 0 | 245.7 | 7.740 | 0.556 | 334.8 | 277.8 |
| fast_hot | 24 | 24 | failed: doAnalyses: TRAN:  Timestep too small; time = 3.5617e-07, timestep = 6.25e-22: trouble with node "xpck.net1" | | | | | | |
| fast_hot | 25 | 25 | 0 | 0 | 261.7 | 7.765 | 0.480 | 324.7 | 270.6 |
| fast_hot | 26 | 26 | failed: doAnalyses: TRAN:  Timestep too small; time = 1.56002e-07, timestep = 6.25e-22: trouble with node "xpclk.net4" | | | | | | |
| fast_hot | 27 | 27 | failed: doAnalyses: TRAN:  Timestep too small; time = 1.15601e-06, timestep = 6.25e-22: trouble with node "xpck.net1" | | | | | | |
| fast_hot | 28 | 28 | 0 | 0 | 236.5 | 7.814 | 0.560 | 335.8 | 268.7 |
| fast_hot | 29 | 29 | 0 | 0 | 245.4 | 7.676 | 0.585 | 328.8 | 264.8 |
| fast_hot | 30 | 30 | 0 | 0 | 247.1 | 7.618 | 0.509 | 341.3 | 281.1 |
| fast_hot | 31 | 31 | 0 | 0 | 228.0 | 7.610 | 0.547 | 344.8 | 270.5 |
| fast_hot | 32 | 32 | 0 | 0 | 237.1 | 7.843 | 0.568 | 343.9 | 241.7 |
| fast_hot | 33 | 33 | 0 | 0 | 246.4 | 7.859 | 0.581 | 326.9 | 258.5 |
| fast_hot | 34 | 34 | 0 | 0 | 255.9 | 7.514 | 0.527 | 333.1 | 273.1 |
| fast_hot | 35 | 35 | 0 | 0 | 229.4 | 7.651 | 0.589 | 353.0 | 256.8 |
| fast_hot | 36 | 36 | failed: doAnalyses: TRAN:  Timestep too small; time = 6.55811e-07, timestep = 6.25e-22: trouble with node "xpclk.net4" | | | | | | |
| fast_hot | 37 | 37 | 0 | 0 | 260.7 | 7.407 | 0.498 | 323.3 | 272.3 |
| fast_hot | 38 | 38 | 0 | 0 | 226.8 | 7.748 | 0.581 | 352.9 | 236.7 |
| fast_hot | 39 | 39 | 0 | 0 | 252.9 | 7.758 | 0.563 | 330.0 | 257.6 |
| fast_hot | 40 | 40 | 0 | 0 | 249.1 | 7.695 | 0.552 | 344.7 | 246.2 |
| fast_hot | 41 | 41 | 0 | 0 | 250.7 | 7.580 | 0.580 | 338.9 | 243.0 |
| fast_hot | 42 | 42 | 0 | 0 | 252.4 | 7.774 | 0.556 | 330.4 | 238.4 |
| fast_hot | 43 | 43 | 0 | 0 | 252.8 | 7.749 | 0.594 | 338.8 | 249.5 |
| fast_hot | 44 | 44 | failed: doAnalyses: TRAN:  Timestep too small; time = 1.55921e-07, timestep = 6.25e-22: trouble with node "xpclk.net4" | | | | | | |
| fast_hot | 45 | 45 | failed: doAnalyses: TRAN:  Timestep too small; time = 3.5613e-07, timestep = 6.25e-22: trouble with node "xpck.net1" | | | | | | |
| fast_hot | 46 | 46 | 0 | 0 | 254.9 | 7.807 | 0.475 | 337.6 | 235.1 |
| fast_hot | 47 | 47 | 0 | 0 | 256.7 | 7.860 | 0.590 | 335.5 | 197.8 |
| fast_hot | 48 | 48 | 0 | 0 | 273.7 | 7.802 | 0.591 | 322.0 | 202.0 |
| fast_hot | 49 | 49 | 0 | 0 | 249.3 | 7.741 | 0.551 | 337.4 | 195.5 |
| fast_hot | 50 | 50 | 0 | 0 | 242.2 | 7.796 | 0.573 | 345.3 | 199.7 |
