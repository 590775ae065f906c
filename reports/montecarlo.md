# Tavlo run montecarlo

Written by tavlo at the end of `tavlo run runs/montecarlo.toml`. Every figure below comes from this run's ngspice decks; `.spiceinit` sets num_threads=1, ngbehavior=hsa and ng_nomodcheck, the last of which hides model-check warnings.

## 1. Margins

The ideal inverter (nfet_01v8 W 0.65 um L 0.15 um, pfet_01v8_hvt L 0.15 um) was solved with 12 decks. Its levels per supply and temperature are given below.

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

## 2. Cycle time under variation

The chain pass ran 200 Monte Carlo samples per library, seeds 20261 to 20460, with mismatch and global variation (build/montecarlo/models.lib, section tt_mc). Each sample's chain is 50 stages of the library's inv_1, each driving three more inv_1, with the input at the ideal inverter's VOL and VOH. The chain delay is the larger of the rise and fall delays, and the cycle time is the mean plus three sample standard deviations.

The cycle time per library and supply is given below.

| Library | Corner | Nominal (us) | Samples | Mean (us) | Sigma (us) | Sigma over mean | Cycle time (us) | Retried |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_0v40 | 820.4 | 200 | 927.2 | 58.03 | 0.0626 | 1101 | 0 |
| sky130_fd_sc_hd | tt_025C_0v425 | 436.6 | 200 | 492.3 | 30.3 | 0.0615 | 583.2 | 0 |
| sky130_fd_sc_hd | tt_025C_0v45 | 235.8 | 200 | 264.8 | 15.9 | 0.0600 | 312.5 | 0 |
| sky130_fd_sc_hd | tt_025C_0v475 | 129.9 | 200 | 145 | 8.417 | 0.0581 | 170.2 | 0 |
| sky130_fd_sc_hd | tt_025C_0v50 | 73.29 | 200 | 81.17 | 4.512 | 0.0556 | 94.7 | 0 |
| sky130_fd_sc_hd | tt_025C_0v525 | 42.53 | 200 | 46.65 | 2.459 | 0.0527 | 54.03 | 0 |
| sky130_fd_sc_hd | tt_025C_0v55 | 25.42 | 200 | 27.6 | 1.369 | 0.0496 | 31.7 | 0 |
| sky130_fd_sc_hd | tt_025C_0v575 | 15.65 | 200 | 16.81 | 0.7818 | 0.0465 | 19.15 | 0 |
| sky130_fd_sc_hd | tt_025C_0v60 | 9.893 | 200 | 10.53 | 0.4596 | 0.0437 | 11.9 | 0 |
| sky130_fd_sc_hd | tt_025C_0v625 | 6.402 | 200 | 6.756 | 0.2785 | 0.0412 | 7.591 | 0 |
| sky130_fd_sc_hdll | tt_025C_0v40 | 443.7 | 200 | 615.6 | 77.2 | 0.1254 | 847.2 | 6 |
| sky130_fd_sc_hdll | tt_025C_0v425 | 243 | 200 | 334.8 | 41.23 | 0.1232 | 458.5 | 7 |
| sky130_fd_sc_hdll | tt_025C_0v45 | 134.9 | 200 | 183.9 | 22.01 | 0.1197 | 249.9 | 7 |
| sky130_fd_sc_hdll | tt_025C_0v475 | 76.23 | 200 | 102.5 | 11.75 | 0.1147 | 137.7 | 6 |
| sky130_fd_sc_hdll | tt_025C_0v50 | 44.02 | 200 | 58.08 | 6.288 | 0.1082 | 76.95 | 4 |
| sky130_fd_sc_hdll | tt_025C_0v525 | 26.05 | 200 | 33.61 | 3.374 | 0.1004 | 43.73 | 3 |
| sky130_fd_sc_hdll | tt_025C_0v55 | 15.85 | 200 | 19.9 | 1.82 | 0.0915 | 25.36 | 1 |
| sky130_fd_sc_hdll | tt_025C_0v575 | 9.905 | 200 | 12.07 | 0.9896 | 0.0820 | 15.04 | 0 |
| sky130_fd_sc_hdll | tt_025C_0v60 | 6.33 | 200 | 7.492 | 0.5443 | 0.0727 | 9.125 | 0 |
| sky130_fd_sc_hdll | tt_025C_0v625 | 4.123 | 200 | 4.753 | 0.3035 | 0.0638 | 5.664 | 0 |

The pass used 16 chain decks of at most 25 samples (0 from the cache) and 7 decks of points retried with windows four times longer. The simulated decks took 129.3 s of wall time per sample over all its supplies, and the largest resident memory of one chain deck was 330 MiB.

The on-current |ID| at |VGS| = |VDS| = 0.400 V of single devices, over 20 samples with seeds from 20261, is given below per variation (tables/device_spread.csv). None is the kit's tt section. A device receives a variation when its current differs between samples.

| Device | Variation | Mean (nA) | Sigma over mean | Least (nA) | Greatest (nA) | Receives |
|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | none | 0.9422 | 0.000 | 0.9422 | 0.9422 | nominal |
| sky130_fd_pr__nfet_01v8 | global | 0.9619 | 0.056 | 0.8456 | 1.059 | yes |
| sky130_fd_pr__nfet_01v8 | mismatch | 1.292 | 0.797 | 0.2848 | 4.784 | yes |
| sky130_fd_pr__nfet_01v8 | both | 1.327 | 0.838 | 0.2919 | 5.316 | yes |
| sky130_fd_pr__pfet_01v8_hvt | none | 0.1211 | 0.000 | 0.1211 | 0.1211 | nominal |
| sky130_fd_pr__pfet_01v8_hvt | global | 0.1265 | 0.199 | 0.09272 | 0.1897 | yes |
| sky130_fd_pr__pfet_01v8_hvt | mismatch | 0.1162 | 0.382 | 0.05443 | 0.2454 | yes |
| sky130_fd_pr__pfet_01v8_hvt | both | 0.1219 | 0.426 | 0.046 | 0.2325 | yes |
| sky130_fd_pr__special_nfet_01v8 | none | 0.6925 | 0.000 | 0.6925 | 0.6925 | nominal |
| sky130_fd_pr__special_nfet_01v8 | global | 0.6925 | 0.000 | 0.6925 | 0.6925 | no |
| sky130_fd_pr__special_nfet_01v8 | mismatch | 1.011 | 1.081 | 0.09656 | 4.667 | yes |
| sky130_fd_pr__special_nfet_01v8 | both | 1.011 | 1.081 | 0.09656 | 4.667 | yes |
