# Tavlo run nominal

Written by tavlo at the end of `tavlo run runs/nominal.toml`. Every figure below comes from this run's ngspice decks; `.spiceinit` sets num_threads=1, ngbehavior=hsa and ng_nomodcheck, the last of which hides model-check warnings.

## 1. Margins

The ideal inverter (nfet_01v8 W 0.65 um L 0.15 um, pfet_01v8_hvt L 0.15 um) was solved with 25 decks. Its levels per supply and temperature are given below.

| Temperature (C) | Supply (V) | pfet width (um) | VM (V) | VIL (V) | VIH (V) | VOL (mV) | VOH (V) |
|---|---|---|---|---|---|---|---|
| 25 | 0.400 | 39.782 | 0.2000 | 0.1724 | 0.2292 | 14.78 | 0.3854 |
| 25 | 0.425 | 38.640 | 0.2125 | 0.1842 | 0.2424 | 14.77 | 0.4104 |
| 25 | 0.450 | 37.516 | 0.2250 | 0.1960 | 0.2557 | 14.75 | 0.4354 |
| 25 | 0.475 | 36.408 | 0.2375 | 0.2078 | 0.2689 | 14.73 | 0.4604 |
| 25 | 0.500 | 35.323 | 0.2500 | 0.2197 | 0.2821 | 14.72 | 0.4854 |
| 25 | 0.525 | 34.257 | 0.2625 | 0.2316 | 0.2953 | 14.73 | 0.5104 |
| 25 | 0.550 | 33.214 | 0.2750 | 0.2435 | 0.3085 | 14.73 | 0.5354 |
| 25 | 0.575 | 32.194 | 0.2875 | 0.2554 | 0.3217 | 14.73 | 0.5603 |
| 25 | 0.600 | 31.205 | 0.3000 | 0.2673 | 0.3348 | 14.72 | 0.5854 |
| 25 | 0.625 | 30.243 | 0.3125 | 0.2792 | 0.3480 | 14.72 | 0.6104 |
| 125 | 0.400 | 0.425 | 0.2000 | 0.1708 | 0.2309 | 19.87 | 0.3797 |
| 125 | 0.425 | 0.426 | 0.2125 | 0.1826 | 0.2443 | 19.94 | 0.4046 |
| 125 | 0.450 | 0.427 | 0.2250 | 0.1945 | 0.2576 | 20.01 | 0.4295 |
| 125 | 0.475 | 0.428 | 0.2375 | 0.2064 | 0.2709 | 20.08 | 0.4544 |
| 125 | 0.500 | 0.430 | 0.2500 | 0.2182 | 0.2843 | 20.18 | 0.4793 |
| 125 | 0.525 | 0.431 | 0.2625 | 0.2301 | 0.2976 | 20.29 | 0.5041 |
| 125 | 0.550 | 0.433 | 0.2750 | 0.2419 | 0.3110 | 20.39 | 0.5289 |
| 125 | 0.575 | 0.436 | 0.2875 | 0.2537 | 0.3243 | 20.52 | 0.5538 |
| 125 | 0.600 | 0.439 | 0.3000 | 0.2656 | 0.3377 | 20.67 | 0.5785 |
| 125 | 0.625 | 0.442 | 0.3125 | 0.2774 | 0.3511 | 20.82 | 0.6033 |

The corners below were not solved, so they have no row.

- margins at 0.4 V, -40 C: no width from 0.42 to 1000 um brackets 0.2 V; the switching voltage spans 0.123997 to 0.191544 V
- margins at 0.425 V, -40 C: no width from 0.42 to 1000 um brackets 0.2125 V; the switching voltage spans 0.135606 to 0.204316 V
- margins at 0.45 V, -40 C: no width from 0.42 to 1000 um brackets 0.225 V; the switching voltage spans 0.147799 to 0.217302 V
- margins at 0.475 V, -40 C: no width from 0.42 to 1000 um brackets 0.2375 V; the switching voltage spans 0.160292 to 0.230293 V
- margins at 0.5 V, -40 C: no width from 0.42 to 1000 um brackets 0.25 V; the switching voltage spans 0.172949 to 0.243267 V
- margins at 0.525 V, -40 C: no width from 0.42 to 1000 um brackets 0.2625 V; the switching voltage spans 0.185697 to 0.256262 V
- margins at 0.55 V, -40 C: no width from 0.42 to 1000 um brackets 0.275 V; the switching voltage spans 0.1985 to 0.269272 V
- margins at 0.575 V, -40 C: no width from 0.42 to 1000 um brackets 0.2875 V; the switching voltage spans 0.211338 to 0.282291 V
- margins at 0.6 V, -40 C: no width from 0.42 to 1000 um brackets 0.3 V; the switching voltage spans 0.224198 to 0.295315 V
- margins at 0.625 V, -40 C: no width from 0.42 to 1000 um brackets 0.3125 V; the switching voltage spans 0.237072 to 0.308351 V

## 2. Failures at tt without variation

Every phase lasts the nominal delay of the library's 50-stage FO4 chain (no Monte Carlo yet). Inputs are driven at the ideal inverter's VOL and VOH, a high output passes at or above VOH and a low one below VOL. The stage used 29 decks.

The nominal chain delay per library and supply is given below.

| Library | Corner | Rise delay (us) | Fall delay (us) | Phase time (us) | Fastest transition (ns) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_0v40 | 796.1720 | 820.3740 | 820.3740 | 6505.93 |
| sky130_fd_sc_hd | tt_025C_0v425 | 423.7380 | 436.5930 | 436.5930 | 3361.97 |
| sky130_fd_sc_hd | tt_025C_0v45 | 228.8990 | 235.8040 | 235.8040 | 1769.56 |
| sky130_fd_sc_hd | tt_025C_0v475 | 126.1110 | 129.8900 | 129.8900 | 952.05 |
| sky130_fd_sc_hd | tt_025C_0v50 | 71.1779 | 73.2964 | 73.2964 | 525.54 |
| sky130_fd_sc_hd | tt_025C_0v525 | 41.3111 | 42.5326 | 42.5326 | 298.81 |
| sky130_fd_sc_hd | tt_025C_0v55 | 24.6961 | 25.4222 | 25.4222 | 175.17 |
| sky130_fd_sc_hd | tt_025C_0v575 | 15.2016 | 15.6465 | 15.6465 | 105.94 |
| sky130_fd_sc_hd | tt_025C_0v60 | 9.6129 | 9.8931 | 9.8931 | 65.91 |
| sky130_fd_sc_hd | tt_025C_0v625 | 6.2216 | 6.4019 | 6.4019 | 42.03 |
| sky130_fd_sc_hdll | tt_025C_0v40 | 443.9910 | 438.2280 | 443.9910 | 4386.36 |
| sky130_fd_sc_hdll | tt_025C_0v425 | 243.0980 | 240.2120 | 243.0980 | 2422.41 |
| sky130_fd_sc_hdll | tt_025C_0v45 | 134.9690 | 133.6040 | 134.9690 | 1377.71 |
| sky130_fd_sc_hdll | tt_025C_0v475 | 76.2944 | 75.7040 | 76.2944 | 808.44 |
| sky130_fd_sc_hdll | tt_025C_0v50 | 44.0641 | 43.8594 | 44.0641 | 489.17 |
| sky130_fd_sc_hdll | tt_025C_0v525 | 26.0542 | 26.0238 | 26.0542 | 275.44 |
| sky130_fd_sc_hdll | tt_025C_0v55 | 15.8075 | 15.8488 | 15.8488 | 153.01 |
| sky130_fd_sc_hdll | tt_025C_0v575 | 9.8374 | 9.8988 | 9.8988 | 87.69 |
| sky130_fd_sc_hdll | tt_025C_0v60 | 6.2657 | 6.3266 | 6.3266 | 51.27 |
| sky130_fd_sc_hdll | tt_025C_0v625 | 4.0697 | 4.1213 | 4.1213 | 30.91 |

The verdicts are given below, one row per cell and check over the supplies run, with the least margin over every phase and supply. tables/failures_LIBRARY.csv holds each supply's row.

| Library | Cell | Check | Supplies passed | Failing supplies | Least margin (mV) | At |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | inv_1 | output low | 10 of 10 | none | 14.72 | tt_025C_0v50, A=1 |
| sky130_fd_sc_hd | inv_1 | output high | 10 of 10 | none | 14.58 | tt_025C_0v45, A=0 |
| sky130_fd_sc_hd | nand2_1 | output high | 10 of 10 | none | 14.57 | tt_025C_0v45, A=1 B=0 |
| sky130_fd_sc_hd | nand2_1 | output low | 10 of 10 | none | 14.72 | tt_025C_0v50, A=1 B=1 |
| sky130_fd_sc_hd | dlxtp_1 | write high | 10 of 10 | none | 14.58 | tt_025C_0v45, write high |
| sky130_fd_sc_hd | dlxtp_1 | hold high | 10 of 10 | none | 14.58 | tt_025C_0v45, hold high |
| sky130_fd_sc_hd | dlxtp_1 | write low | 10 of 10 | none | 14.72 | tt_025C_0v50, write low |
| sky130_fd_sc_hd | dlxtp_1 | hold low | 10 of 10 | none | 14.72 | tt_025C_0v50, hold low |
| sky130_fd_sc_hd | dlxtn_1 | write high | 10 of 10 | none | 14.58 | tt_025C_0v45, write high |
| sky130_fd_sc_hd | dlxtn_1 | hold high | 10 of 10 | none | 14.58 | tt_025C_0v45, hold high |
| sky130_fd_sc_hd | dlxtn_1 | write low | 10 of 10 | none | 14.72 | tt_025C_0v50, write low |
| sky130_fd_sc_hd | dlxtn_1 | hold low | 10 of 10 | none | 14.72 | tt_025C_0v50, hold low |
| sky130_fd_sc_hdll | inv_1 | output low | 10 of 10 | none | 14.72 | tt_025C_0v50, A=1 |
| sky130_fd_sc_hdll | inv_1 | output high | 10 of 10 | none | 14.59 | tt_025C_0v45, A=0 |
| sky130_fd_sc_hdll | nand2_1 | output high | 10 of 10 | none | 14.58 | tt_025C_0v45, A=1 B=0 |
| sky130_fd_sc_hdll | nand2_1 | output low | 10 of 10 | none | 14.72 | tt_025C_0v50, A=1 B=1 |
| sky130_fd_sc_hdll | dlxtn_1 | write high | 10 of 10 | none | 14.59 | tt_025C_0v45, write high |
| sky130_fd_sc_hdll | dlxtn_1 | hold high | 10 of 10 | none | 14.59 | tt_025C_0v45, hold high |
| sky130_fd_sc_hdll | dlxtn_1 | write low | 10 of 10 | none | 14.72 | tt_025C_0v50, write low |
| sky130_fd_sc_hdll | dlxtn_1 | hold low | 10 of 10 | none | 14.72 | tt_025C_0v50, hold low |
