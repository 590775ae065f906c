# The run's model library

This report gives the cost of the device models before and after each run wrote its own model library with only the
bins of the run's devices. Before is commit 112bcd2, after is the tree of commit 9403f1c and commit a4757a3. Each
figure names the run that made it.

## 1. Whole run

The sample run (`tavlo run runs/sample.toml`) on two cores with an empty cache took the following times.

| Tree | CPU user | Wall | Peak memory of one ngspice |
|---|---|---|---|
| 112bcd2 | 4509 s | 43 min 33 s | 442 MB |
| 9403f1c tree | 2695 s | 26 min 02 s | 190 MB |
| a4757a3 | 2282 s | 21 min 40 s | not read |

The Liberty files and tables of the runs differ only in the "Device models" comment line of each Liberty header.

## 2. Single decks

One deck of each kind was run alone, before and after, with the following times. Parse is the time ngspice took to
read the deck and its models before the first analysis.

| Deck | Parse before | Parse after | Whole before | Whole after |
|---|---|---|---|---|
| NLDM, hd inv_1, first slew | 6.8 s | 0.23 s | 16.5 s | 11.3 s |
| Chain, hdll, one sample | 2.1 s | 0.9 s | 35.6 s | 26.1 s |
| Margins | 6.0 s | 0.14 s | 6.0 s | 0.33 s |

The chain deck of 50 samples held 323 MiB before and 89 MiB after, and took 23.0 s against 17.4 s per sample. The
margins stage of CI went from about 113 s to 7 s (CI runs of 112bcd2 and 9403f1c).

## 3. Models check

The models check compares every parameter of every sample device's model between the kit's library and the run's
library at 0.40 V and 1.80 V. In the CI run of 9403f1c all 59 compared parameters were identical. With the planted
fault that takes another section's parameters, 30 of 59 differed and the check failed.

## 4. Global variation

The global section was probed for which parameters vary from sample to sample. Only sw_polycd and sw_activecd among
the parameters that the sample devices use varied. The junction capacitances and sw_nldd stayed at their nominal
values, and sw_nw_rs_mult took values from about 1.90 to 2.06 but no sample device uses it. Method, section 12, gives
the probe.
