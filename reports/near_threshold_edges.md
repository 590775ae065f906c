# Near-threshold edges and receiver capacitance

This report compares the project's timed-path checks before and after the near-threshold tables took the library's
FO4 driver shape as their input edge and the half-swing pin capacitance. Before is the CI run of commit 6928e0f
(reports/checks_sample.md as it stood then). After is the CI run of commit 9403f1c on a clean clone, with an empty
HOME and TERM unset, under taskset -c 0,1, whose Liberty files and tables the CI run of a4757a3 repeats byte for
byte. Every figure below comes from those runs.

## 1. Driver shapes

The shapes of inv_1 inside its FO4 chain are given in the following table as the time at which the edge reaches a
share of its swing, in units of its own 20% to 80% time from its 50% point. A ramp of the same 20% to 80% time
reaches 1% at -0.82 and 99% at 0.82.

| Library | Corner | Edge | 20% to 80% | 1% | 5% | 95% | 99% |
|---|---|---|---|---|---|---|---|
| hd | 0.40 V | rise | 15.89 us | -0.672 | -0.610 | 1.338 | 1.671 |
| hd | 0.40 V | fall | 7.316 us | -1.269 | -1.001 | 0.757 | 1.001 |
| hd | 0.60 V | rise | 182.9 ns | -0.662 | -0.605 | 1.434 | 1.741 |
| hd | 0.60 V | fall | 78.74 ns | -1.144 | -0.929 | 0.776 | 0.966 |
| hdll | 0.40 V | rise | 4.783 us | -1.024 | -0.847 | 0.845 | 1.566 |
| hdll | 0.40 V | fall | 6.205 us | -0.759 | -0.662 | 1.122 | 2.274 |
| hdll | 0.60 V | rise | 91.02 ns | -0.804 | -0.707 | 0.961 | 1.822 |
| hdll | 0.60 V | fall | 57.82 ns | -0.899 | -0.756 | 0.954 | 1.405 |

## 2. Chain check

The chain check's errors are given in the following table, |STA / ngspice - 1| per library, corner and input edge,
against the specification's 10%. Before, the chain was the failure stage's FO4 chain with open side loads and a ramp
input, timed on ramp tables. After, it is the 50-stage FO4 chain whose side loads each drive four inv_1, its input
the FO4 shape at the corner's FO4 slew, timed on the shaped tables.

| Library | Corner | Edge | Delay before | Delay after | End slew before | End slew after |
|---|---|---|---|---|---|---|
| hd | 0.40 V | rise | 9.66% | 1.98% | 13.67% | 5.74% |
| hd | 0.40 V | fall | 11.20% | 2.04% | 33.87% | 2.99% |
| hd | 0.60 V | rise | 12.04% | 0.67% | 13.06% | 1.02% |
| hd | 0.60 V | fall | 13.26% | 0.65% | 42.04% | 2.02% |
| hdll | 0.40 V | rise | 15.56% | 0.09% | 8.67% | 0.11% |
| hdll | 0.40 V | fall | 14.87% | 0.09% | 6.00% | 0.15% |
| hdll | 0.60 V | rise | 13.27% | 1.29% | 18.08% | 4.00% |
| hdll | 0.60 V | fall | 13.51% | 1.34% | 3.89% | 0.87% |

OpenSTA was shorter than ngspice in every delay row before. After, it is shorter by about 2% at hd 0.40 V and longer
by 0.09 to 1.34% in every other row.

## 3. Paths check

The paths check's errors on the sixteen-stage path of inv_1, nand2_1 and buf_1 are given in the following table,
against the specification's 10%. At 1.80 V the input stays the kit's ramp, and the two runs agree to the digit.

| Library | Corner | Rise before | Rise after | Fall before | Fall after |
|---|---|---|---|---|---|
| hd | 1.80 V | 0.26% | 0.26% | 0.05% | 0.05% |
| hd | 0.60 V | 5.95% | 1.73% | 6.06% | 0.98% |
| hd | 0.40 V | 4.96% | 0.03% | 4.46% | 0.93% |
| hdll | 1.80 V | 0.31% | 0.33% | 0.55% | 0.56% |
| hdll | 0.60 V | 5.56% | 1.90% | 5.16% | 1.77% |
| hdll | 0.40 V | 4.68% | 1.13% | 5.24% | 1.73% |
| hd extracted | 1.80 V | 0.01% | 0.02% | 0.06% | 0.06% |

## 4. Pin capacitance

The written capacitance of inv_1 A is given in the following table with the full-swing charge over swing that the
same deck measured. At 0.40 V and 0.60 V the Liberty holds the charge to the pin's 50% point over half the swing, and
at 1.80 V the full-swing value.

| Library | Corner | Rise written (fF) | Fall written (fF) | Full swing (fF) |
|---|---|---|---|---|
| hd | 0.40 V | 1.132 | 1.153 | 1.391 |
| hd | 0.60 V | 1.169 | 1.195 | 1.434 |
| hd | 1.80 V | 2.056 | 2.057 | 2.056 |
| hdll | 0.40 V | 1.251 | 1.240 | 1.496 |
| hdll | 0.60 V | 1.328 | 1.274 | 1.554 |
| hdll | 1.80 V | 2.256 | 2.256 | 2.256 |

Over every pin of the sample the full-swing value is 14.8 to 24.5% larger than the written one at hd 0.40 V, and
14.3 to 23.9% at hdll 0.60 V, as each file's header states. The capacitance check's worst row is 0.27% against 1% at
the near-threshold corners (hd inv_1 A fall at 0.60 V) and 1.66% against 10% at 1.80 V (hd nand2_1 B fall).

## 5. Kit medians at 1.80 V

The kit median errors of sign-off at tt_025C_1v80 are 8.52% (hd), 7.09% (hdll) and 8.93% (hd extracted), the same
as before, since 1.80 V keeps the kit's ramp and its tables did not move.
