# Tavlo run sample

Copied from build/sample/report.md of the CI run of commit 431da26 on a clean clone, with an empty HOME and TERM
unset, under taskset -c 0,1.


Written by tavlo at the end of `tavlo run runs/sample.toml`. Every figure below comes from this run's ngspice decks; `.spiceinit` sets num_threads=1, ngbehavior=hsa and ng_nomodcheck, the last of which hides model-check warnings.

## 1. sky130_fd_sc_hd

The run used 326 decks (0 from the cache) in 6 rounds, with 7589 transients. 355 points were retried with a window four times longer, 355 of these runs because the supply current was not yet static over the window's last tenth, and 0 points failed after that. 188 of the transients toggled an input with the output held, for input-pin internal power. Leakage took 9 decks, one per cell and corner.

The slew pilot ran inv_1 into four copies of itself. Its output slews and the resulting slew-axis scales are given in the following table.

| Supply | Rise slew | Fall slew |
|---|---|---|
| tt_025C 0.4 V | 2.014e-05 s | 1.875e-06 s |
| tt_025C 0.6 V | 2.452e-07 s | 1.479e-08 s |
| tt_025C 1.8 V | 1.019e-10 s | 3.557e-11 s |

| Corner | Slew scale |
|---|---|
| tt_025C_0v40 | 160203.021 |
| tt_025C_0v60 | 1891.885 |
| tt_025C_1v80 | 1.000 |

The grids of each arc are given in the following table. The worst centre is the largest miss of bilinear interpolation at a cell centre, as a share of half the specification's bound, at the last judgement.

| Cell | Arc | Corner | Grid | Added slews | Added loads | Worst centre | Where | Result |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A to Y | tt_025C_1v80 | 13 x 13 | 6 | 6 | 1.70 | cell_fall at slew 1.288e-09 s, load 1.893e-15 F | capped at six points per axis |
| sky130_fd_sc_hd__nand2_1 | A to Y | tt_025C_1v80 | 12 x 13 | 5 | 6 | 1.46 | cell_fall at slew 1.288e-09 s, load 1.854e-15 F | capped at six points per axis |
| sky130_fd_sc_hd__nand2_1 | B to Y | tt_025C_1v80 | 12 x 13 | 5 | 6 | 0.91 | cell_fall at slew 1.288e-09 s, load 4.882e-15 F | met |
| sky130_fd_sc_hd__buf_1 | A to X | tt_025C_1v80 | 9 x 7 | 2 | 0 | 0.92 | cell_rise at slew 2.024e-10 s, load 8.816e-16 F | met |
| sky130_fd_sc_hd__inv_1 | A to Y | tt_025C_0v60 | 13 x 13 | 6 | 6 | 1.38 | fall_transition at slew 3.073e-07 s, load 1.35e-14 F | capped at six points per axis |
| sky130_fd_sc_hd__nand2_1 | A to Y | tt_025C_0v60 | 13 x 12 | 6 | 5 | 1.00 | fall_transition at slew 5.784e-08 s, load 9.083e-16 F | capped at six points per axis |
| sky130_fd_sc_hd__nand2_1 | B to Y | tt_025C_0v60 | 13 x 13 | 6 | 6 | 1.34 | fall_transition at slew 1.633e-06 s, load 3.385e-14 F | capped at six points per axis |
| sky130_fd_sc_hd__buf_1 | A to X | tt_025C_0v60 | 8 x 8 | 1 | 1 | 0.93 | rise_transition at slew 2.034e-06 s, load 2.227e-15 F | met |
| sky130_fd_sc_hd__inv_1 | A to Y | tt_025C_0v40 | 15 x 13 | 5 | 6 | 1.00 | fall_transition at slew 3.557e-05 s, load 1.35e-14 F | met |
| sky130_fd_sc_hd__nand2_1 | A to Y | tt_025C_0v40 | 12 x 12 | 2 | 5 | 0.87 | cell_fall at slew 6.207e-05 s, load 9.083e-16 F | met |
| sky130_fd_sc_hd__nand2_1 | B to Y | tt_025C_0v40 | 11 x 12 | 1 | 5 | 0.98 | fall_transition at slew 2.039e-05 s, load 4.882e-15 F | met |
| sky130_fd_sc_hd__buf_1 | A to X | tt_025C_0v40 | 10 x 8 | 0 | 1 | 0.99 | fall_transition at slew 0.000189 s, load 1.422e-14 F | met |

Each arc's rise_power and fall_power hold the internal energy, which is the energy from the supply less the leakage over the window and less C VDD^2 of the load capacitor on a rising output, taken as the mean over the arc's sensitising side states. The following table gives how far the states differ, as the largest ratio of the largest to the smallest state at one point and edge and as the largest difference.

| Cell | Arc | Corner | States | Largest ratio | Largest difference | Where |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__nand2_1 | A to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__nand2_1 | B to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__buf_1 | A to X | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__inv_1 | A to Y | tt_025C_0v60 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__nand2_1 | A to Y | tt_025C_0v60 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__nand2_1 | B to Y | tt_025C_0v60 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__buf_1 | A to X | tt_025C_0v60 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__inv_1 | A to Y | tt_025C_0v40 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__nand2_1 | A to Y | tt_025C_0v40 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__nand2_1 | B to Y | tt_025C_0v40 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__buf_1 | A to X | tt_025C_0v40 | 1 | one state | 0 fJ | none |

Each cell centre of a power table, and each slew interval's centre of an input pin's, is simulated and compared with the table's interpolation there. Where one misses by more than 1.5% or 0.01 fJ, whichever is larger, half the energy check's bound, that internal_power group is left out of the written library. The groups left out are given below with the centre that missed.

- sky130_fd_sc_hd__inv_1 Y from A at tt_025C_1v80: fall_power at slew 1.28768575e-09 s, load 7.087925000000001e-16 F: table -1.331591277994891e-16 J, simulated -1.444338785280636e-16 J
- sky130_fd_sc_hd__nand2_1 A input pin at tt_025C_1v80: held-input energy from the operating point, not written
- sky130_fd_sc_hd__nand2_1 B input pin at tt_025C_1v80: held-input energy from the operating point, not written
- sky130_fd_sc_hd__nand2_1 Y from A at tt_025C_1v80: fall_power at slew 3.809175e-11 s, load 7.041375e-16 F: table -1.449044675285283e-15 J, simulated -1.477768575857273e-15 J
- sky130_fd_sc_hd__nand2_1 Y from B at tt_025C_1v80: fall_power at slew 3.809175e-11 s, load 7.041375e-16 F: table -1.3129691870158554e-15 J, simulated -1.3369546247765744e-15 J
- sky130_fd_sc_hd__nand2_1 A input pin at tt_025C_0v60: held-input energy from the operating point, not written
- sky130_fd_sc_hd__nand2_1 B input pin at tt_025C_0v60: fall_power at slew 8.826154651153315e-07 s: table 2.2913911512975724e-16 J, simulated 2.4070287878095024e-16 J
- sky130_fd_sc_hd__nand2_1 Y from B at tt_025C_0v60: rise_power at slew 2.5091409497010575e-08 s, load 1.471785625e-14 F: table 5.560090783857519e-16 J, simulated 5.452341237917124e-16 J
- sky130_fd_sc_hd__buf_1 X from A at tt_025C_0v60: rise_power at slew 2.034479283394684e-06 s, load 9.073864999999999e-14 F: table 2.4062825481145874e-16 J, simulated 2.1671754785628365e-16 J
- sky130_fd_sc_hd__nand2_1 A input pin at tt_025C_0v40: held-input energy from the operating point, not written
- sky130_fd_sc_hd__nand2_1 B input pin at tt_025C_0v40: held-input energy from the operating point, not written
- sky130_fd_sc_hd__nand2_1 Y from B at tt_025C_0v40: rise_power at slew 2.1987622760392396e-06 s, load 1.2854527499999999e-14 F: table 2.1929230004327793e-16 J, simulated 2.623056514210206e-16 J
- sky130_fd_sc_hd__buf_1 X from A at tt_025C_0v40: rise_power at slew 0.00010831627118904783 s, load 9.073864999999999e-14 F: table 9.572731186546057e-17 J, simulated 1.1002563164279251e-16 J

An input pin has internal_power of its own when some state of the other inputs holds the output while the pin toggles. Its tables hold the energy from the supply less leakage, with no load term, as the mean over those states, over the corner's slew axis. The pins are given in the following table.

| Cell | Pin | Corner | Held states | Input-pin group |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A | tt_025C_1v80 | 0 | none, no state holds the output |
| sky130_fd_sc_hd__nand2_1 | A | tt_025C_1v80 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hd__nand2_1 | B | tt_025C_1v80 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hd__buf_1 | A | tt_025C_1v80 | 0 | none, no state holds the output |
| sky130_fd_sc_hd__inv_1 | A | tt_025C_0v60 | 0 | none, no state holds the output |
| sky130_fd_sc_hd__nand2_1 | A | tt_025C_0v60 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hd__nand2_1 | B | tt_025C_0v60 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hd__buf_1 | A | tt_025C_0v60 | 0 | none, no state holds the output |
| sky130_fd_sc_hd__inv_1 | A | tt_025C_0v40 | 0 | none, no state holds the output |
| sky130_fd_sc_hd__nand2_1 | A | tt_025C_0v40 | 1 | rise_power and fall_power over 10 slews |
| sky130_fd_sc_hd__nand2_1 | B | tt_025C_0v40 | 1 | rise_power and fall_power over 10 slews |
| sky130_fd_sc_hd__buf_1 | A | tt_025C_0v40 | 0 | none, no state holds the output |

Leakage is the static current of the supply in an operating point per input vector, times the supply. cell_leakage_power is the mean over the vectors. The values are given in the following table.

| Cell | Corner | Per input vector | Mean |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | !A 0.225 pW, A 2.728 pW | 1.476 pW |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | !A&!B 0.06209 pW, !A&B 0.225 pW, A&!B 0.2169 pW, A&B 5.456 pW | 1.49 pW |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | !A 2.791 pW, A 2.791 pW | 2.791 pW |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v60 | !A 0.02364 pW, A 0.007146 pW | 0.01539 pW |
| sky130_fd_sc_hd__nand2_1 | tt_025C_0v60 | !A&!B 0.01457 pW, !A&B 0.02364 pW, A&!B 0.03223 pW, A&B 0.01429 pW | 0.02118 pW |
| sky130_fd_sc_hd__buf_1 | tt_025C_0v60 | !A 0.0235 pW, A 0.0235 pW | 0.0235 pW |
| sky130_fd_sc_hd__inv_1 | tt_025C_0v40 | !A 0.01232 pW, A 0.004554 pW | 0.008435 pW |
| sky130_fd_sc_hd__nand2_1 | tt_025C_0v40 | !A&!B 0.008691 pW, !A&B 0.01232 pW, A&!B 0.01877 pW, A&B 0.009109 pW | 0.01222 pW |
| sky130_fd_sc_hd__buf_1 | tt_025C_0v40 | !A 0.01343 pW, A 0.01343 pW | 0.01343 pW |

At the corners that the kit does not ship, every input edge of the NLDM and capacitance decks is the library's FO4 driver shape, measured in 4 driver decks. The shapes are given in the following table as the time at which the edge reaches each share of its swing, counted from its 50% point in units of its own 20% to 80% time, with that time.

| Corner | Edge | 20% to 80% | 1% | 5% | 95% | 99% |
|---|---|---|---|---|---|---|
| tt_025C_0v60 | rise | 1.829e-07 s | -0.662 | -0.605 | 1.434 | 1.741 |
| tt_025C_0v60 | fall | 7.874e-08 s | -1.144 | -0.929 | 0.776 | 0.966 |
| tt_025C_0v40 | rise | 1.589e-05 s | -0.672 | -0.610 | 1.338 | 1.671 |
| tt_025C_0v40 | fall | 7.316e-06 s | -1.269 | -1.001 | 0.757 | 1.001 |

Input pin capacitance was measured with the pin driven by the library's inv_1, whose own input is the corner's driver waveform at the corner's FO4 slew, in 4 decks with 24 transients (0 retried). Half swing is the charge until the pin crosses 50% over half the swing, written at the corners with the FO4 driver shape. Full swing is the whole charge over the swing, written at the corners with the kit's ramp and used for switching energy everywhere. The values are given in the following table.

| Corner | Pin | Written | Rise, half | Fall, half | Rise, full | Fall, full |
|---|---|---|---|---|---|---|
| tt_025C_0v40 | sky130_fd_sc_hd__buf_1.A | half swing | 0.8875 fF | 0.9031 fF | 1.105 fF | 1.105 fF |
| tt_025C_0v40 | sky130_fd_sc_hd__inv_1.A | half swing | 1.132 fF | 1.153 fF | 1.391 fF | 1.392 fF |
| tt_025C_0v40 | sky130_fd_sc_hd__nand2_1.A | half swing | 1.132 fF | 1.152 fF | 1.391 fF | 1.392 fF |
| tt_025C_0v40 | sky130_fd_sc_hd__nand2_1.B | half swing | 1.1 fF | 1.154 fF | 1.343 fF | 1.325 fF |
| tt_025C_0v60 | sky130_fd_sc_hd__buf_1.A | half swing | 0.9187 fF | 0.9338 fF | 1.142 fF | 1.142 fF |
| tt_025C_0v60 | sky130_fd_sc_hd__inv_1.A | half swing | 1.169 fF | 1.195 fF | 1.434 fF | 1.433 fF |
| tt_025C_0v60 | sky130_fd_sc_hd__nand2_1.A | half swing | 1.169 fF | 1.194 fF | 1.434 fF | 1.434 fF |
| tt_025C_0v60 | sky130_fd_sc_hd__nand2_1.B | half swing | 1.133 fF | 1.196 fF | 1.393 fF | 1.347 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1.A | full swing | 1.393 fF | 1.278 fF | 1.641 fF | 1.641 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1.A | full swing | 1.861 fF | 1.618 fF | 2.056 fF | 2.056 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1.A | full swing | 1.838 fF | 1.592 fF | 2.057 fF | 2.057 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1.B | full swing | 1.838 fF | 1.619 fF | 2.03 fF | 1.993 fF |

The written files are listed in the following table.

| Corner | File | Cells | Left out |
|---|---|---|---|
| tt_025C_1v80 | tt_025C_1v80.lib | 3 | none |
| tt_025C_0v60 | tt_025C_0v60.lib | 3 | none |
| tt_025C_0v40 | tt_025C_0v40.lib | 3 | none |

## 2. sky130_fd_sc_hdll

The run used 184 decks (0 from the cache) in 5 rounds, with 4037 transients. 41 points were retried with a window four times longer, 41 of these runs because the supply current was not yet static over the window's last tenth, and 0 points failed after that. 180 of the transients toggled an input with the output held, for input-pin internal power. Leakage took 9 decks, one per cell and corner.

The slew pilot ran inv_1 into four copies of itself. Its output slews and the resulting slew-axis scales are given in the following table.

| Supply | Rise slew | Fall slew |
|---|---|---|
| tt_025C 0.4 V | 4.363e-06 s | 7.978e-06 s |
| tt_025C 0.6 V | 1.116e-07 s | 5.108e-08 s |
| tt_025C 1.8 V | 1.381e-10 s | 5.553e-11 s |

| Corner | Slew scale |
|---|---|
| tt_025C_0v40 | 63725.011 |
| tt_025C_0v60 | 840.243 |
| tt_025C_1v80 | 1.000 |

The grids of each arc are given in the following table. The worst centre is the largest miss of bilinear interpolation at a cell centre, as a share of half the specification's bound, at the last judgement.

| Cell | Arc | Corner | Grid | Added slews | Added loads | Worst centre | Where | Result |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_1 | A to Y | tt_025C_1v80 | 12 x 13 | 5 | 6 | 0.90 | rise_transition at slew 3.809e-11 s, load 1.067e-15 F | met |
| sky130_fd_sc_hdll__nand2_1 | A to Y | tt_025C_1v80 | 11 x 12 | 4 | 5 | 0.98 | cell_fall at slew 8.631e-10 s, load 8.686e-16 F | met |
| sky130_fd_sc_hdll__nand2_1 | B to Y | tt_025C_1v80 | 11 x 11 | 4 | 4 | 0.87 | cell_fall at slew 8.631e-10 s, load 8.686e-16 F | met |
| sky130_fd_sc_hdll__buf_1 | A to X | tt_025C_1v80 | 9 x 7 | 2 | 0 | 0.77 | cell_rise at slew 2.024e-10 s, load 8.425e-16 F | met |
| sky130_fd_sc_hdll__inv_1 | A to Y | tt_025C_0v60 | 8 x 7 | 1 | 0 | 0.89 | cell_rise at slew 3.92e-07 s, load 2.206e-15 F | met |
| sky130_fd_sc_hdll__nand2_1 | A to Y | tt_025C_0v60 | 8 x 7 | 1 | 0 | 0.87 | rise_transition at slew 3.92e-07 s, load 5.316e-15 F | met |
| sky130_fd_sc_hdll__nand2_1 | B to Y | tt_025C_0v60 | 7 x 7 | 0 | 0 | 0.93 | cell_rise at slew 9.036e-07 s, load 5.316e-15 F | met |
| sky130_fd_sc_hdll__buf_1 | A to X | tt_025C_0v60 | 8 x 7 | 1 | 0 | 0.67 | fall_transition at slew 3.92e-07 s, load 8.425e-16 F | met |
| sky130_fd_sc_hdll__inv_1 | A to Y | tt_025C_0v40 | 10 x 8 | 0 | 1 | 1.00 | cell_rise at slew 7.518e-05 s, load 5.541e-15 F | met |
| sky130_fd_sc_hdll__nand2_1 | A to Y | tt_025C_0v40 | 10 x 7 | 0 | 0 | 0.91 | rise_transition at slew 1.415e-05 s, load 1.315e-14 F | met |
| sky130_fd_sc_hdll__nand2_1 | B to Y | tt_025C_0v40 | 10 x 7 | 0 | 0 | 0.91 | rise_transition at slew 1.415e-05 s, load 1.315e-14 F | met |
| sky130_fd_sc_hdll__buf_1 | A to X | tt_025C_0v40 | 10 x 7 | 0 | 0 | 0.65 | rise_transition at slew 7.518e-05 s, load 4.732e-15 F | met |

Each arc's rise_power and fall_power hold the internal energy, which is the energy from the supply less the leakage over the window and less C VDD^2 of the load capacitor on a rising output, taken as the mean over the arc's sensitising side states. The following table gives how far the states differ, as the largest ratio of the largest to the smallest state at one point and edge and as the largest difference.

| Cell | Arc | Corner | States | Largest ratio | Largest difference | Where |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_1 | A to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__nand2_1 | A to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__nand2_1 | B to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__buf_1 | A to X | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__inv_1 | A to Y | tt_025C_0v60 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__nand2_1 | A to Y | tt_025C_0v60 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__nand2_1 | B to Y | tt_025C_0v60 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__buf_1 | A to X | tt_025C_0v60 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__inv_1 | A to Y | tt_025C_0v40 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__nand2_1 | A to Y | tt_025C_0v40 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__nand2_1 | B to Y | tt_025C_0v40 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hdll__buf_1 | A to X | tt_025C_0v40 | 1 | one state | 0 fJ | none |

Each cell centre of a power table, and each slew interval's centre of an input pin's, is simulated and compared with the table's interpolation there. Where one misses by more than 1.5% or 0.01 fJ, whichever is larger, half the energy check's bound, that internal_power group is left out of the written library. The groups left out are given below with the centre that missed.

- sky130_fd_sc_hdll__nand2_1 A input pin at tt_025C_1v80: held-input energy from the operating point, not written
- sky130_fd_sc_hdll__nand2_1 B input pin at tt_025C_1v80: held-input energy from the operating point, not written
- sky130_fd_sc_hdll__nand2_1 Y from B at tt_025C_1v80: fall_power at slew 2.4235175e-10 s, load 8.0516e-14 F: table -1.222997981993267e-15 J, simulated -1.1971293416619912e-15 J
- sky130_fd_sc_hdll__nand2_1 A input pin at tt_025C_0v60: held-input energy from the operating point, not written
- sky130_fd_sc_hdll__nand2_1 B input pin at tt_025C_0v60: held-input energy from the operating point, not written
- sky130_fd_sc_hdll__nand2_1 Y from B at tt_025C_0v60: rise_power at slew 1.3885265577760396e-08 s, load 1.315355e-14 F: table 6.408562942608479e-16 J, simulated 6.628709008788836e-16 J
- sky130_fd_sc_hdll__nand2_1 A input pin at tt_025C_0v40: held-input energy from the operating point, not written
- sky130_fd_sc_hdll__nand2_1 B input pin at tt_025C_0v40: held-input energy from the operating point, not written
- sky130_fd_sc_hdll__nand2_1 Y from B at tt_025C_0v40: rise_power at slew 4.647091765128108e-06 s, load 3.25434e-14 F: table 2.7718527397924923e-16 J, simulated 2.9287263793328134e-16 J
- sky130_fd_sc_hdll__buf_1 X from A at tt_025C_0v40: rise_power at slew 8.109034836511537e-06 s, load 6.29835e-14 F: table 1.0816058775508671e-16 J, simulated 9.641582081982454e-17 J

An input pin has internal_power of its own when some state of the other inputs holds the output while the pin toggles. Its tables hold the energy from the supply less leakage, with no load term, as the mean over those states, over the corner's slew axis. The pins are given in the following table.

| Cell | Pin | Corner | Held states | Input-pin group |
|---|---|---|---|---|
| sky130_fd_sc_hdll__inv_1 | A | tt_025C_1v80 | 0 | none, no state holds the output |
| sky130_fd_sc_hdll__nand2_1 | A | tt_025C_1v80 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hdll__nand2_1 | B | tt_025C_1v80 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hdll__buf_1 | A | tt_025C_1v80 | 0 | none, no state holds the output |
| sky130_fd_sc_hdll__inv_1 | A | tt_025C_0v60 | 0 | none, no state holds the output |
| sky130_fd_sc_hdll__nand2_1 | A | tt_025C_0v60 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hdll__nand2_1 | B | tt_025C_0v60 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hdll__buf_1 | A | tt_025C_0v60 | 0 | none, no state holds the output |
| sky130_fd_sc_hdll__inv_1 | A | tt_025C_0v40 | 0 | none, no state holds the output |
| sky130_fd_sc_hdll__nand2_1 | A | tt_025C_0v40 | 1 | rise_power and fall_power over 10 slews |
| sky130_fd_sc_hdll__nand2_1 | B | tt_025C_0v40 | 1 | rise_power and fall_power over 10 slews |
| sky130_fd_sc_hdll__buf_1 | A | tt_025C_0v40 | 0 | none, no state holds the output |

Leakage is the static current of the supply in an operating point per input vector, times the supply. cell_leakage_power is the mean over the vectors. The values are given in the following table.

| Cell | Corner | Per input vector | Mean |
|---|---|---|---|
| sky130_fd_sc_hdll__inv_1 | tt_025C_1v80 | !A 0.1008 pW, A 0.6324 pW | 0.3666 pW |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_1v80 | !A&!B 0.04783 pW, !A&B 0.1009 pW, A&!B 0.1218 pW, A&B 1.265 pW | 0.3838 pW |
| sky130_fd_sc_hdll__buf_1 | tt_025C_1v80 | !A 1.599 pW, A 1.599 pW | 1.599 pW |
| sky130_fd_sc_hdll__inv_1 | tt_025C_0v60 | !A 0.01292 pW, A 0.00947 pW | 0.0112 pW |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_0v60 | !A&!B 0.01062 pW, !A&B 0.01292 pW, A&!B 0.02376 pW, A&B 0.01895 pW | 0.01656 pW |
| sky130_fd_sc_hdll__buf_1 | tt_025C_0v60 | !A 0.01911 pW, A 0.01911 pW | 0.01911 pW |
| sky130_fd_sc_hdll__inv_1 | tt_025C_0v40 | !A 0.007246 pW, A 0.005891 pW | 0.006568 pW |
| sky130_fd_sc_hdll__nand2_1 | tt_025C_0v40 | !A&!B 0.006381 pW, !A&B 0.007245 pW, A&!B 0.01468 pW, A&B 0.01179 pW | 0.01002 pW |
| sky130_fd_sc_hdll__buf_1 | tt_025C_0v40 | !A 0.01154 pW, A 0.01154 pW | 0.01154 pW |

At the corners that the kit does not ship, every input edge of the NLDM and capacitance decks is the library's FO4 driver shape, measured in 4 driver decks. The shapes are given in the following table as the time at which the edge reaches each share of its swing, counted from its 50% point in units of its own 20% to 80% time, with that time.

| Corner | Edge | 20% to 80% | 1% | 5% | 95% | 99% |
|---|---|---|---|---|---|---|
| tt_025C_0v60 | rise | 9.102e-08 s | -0.804 | -0.707 | 0.961 | 1.822 |
| tt_025C_0v60 | fall | 5.782e-08 s | -0.899 | -0.756 | 0.954 | 1.405 |
| tt_025C_0v40 | rise | 4.783e-06 s | -1.024 | -0.847 | 0.845 | 1.566 |
| tt_025C_0v40 | fall | 6.205e-06 s | -0.759 | -0.662 | 1.122 | 2.274 |

Input pin capacitance was measured with the pin driven by the library's inv_1, whose own input is the corner's driver waveform at the corner's FO4 slew, in 4 decks with 24 transients (0 retried). Half swing is the charge until the pin crosses 50% over half the swing, written at the corners with the FO4 driver shape. Full swing is the whole charge over the swing, written at the corners with the kit's ramp and used for switching energy everywhere. The values are given in the following table.

| Corner | Pin | Written | Rise, half | Fall, half | Rise, full | Fall, full |
|---|---|---|---|---|---|---|
| tt_025C_0v40 | sky130_fd_sc_hdll__buf_1.A | half swing | 0.9758 fF | 0.9657 fF | 1.183 fF | 1.183 fF |
| tt_025C_0v40 | sky130_fd_sc_hdll__inv_1.A | half swing | 1.251 fF | 1.24 fF | 1.496 fF | 1.495 fF |
| tt_025C_0v40 | sky130_fd_sc_hdll__nand2_1.A | half swing | 1.248 fF | 1.236 fF | 1.496 fF | 1.495 fF |
| tt_025C_0v40 | sky130_fd_sc_hdll__nand2_1.B | half swing | 1.215 fF | 1.24 fF | 1.441 fF | 1.417 fF |
| tt_025C_0v60 | sky130_fd_sc_hdll__buf_1.A | half swing | 1.029 fF | 0.9924 fF | 1.23 fF | 1.229 fF |
| tt_025C_0v60 | sky130_fd_sc_hdll__inv_1.A | half swing | 1.328 fF | 1.274 fF | 1.554 fF | 1.554 fF |
| tt_025C_0v60 | sky130_fd_sc_hdll__nand2_1.A | half swing | 1.327 fF | 1.271 fF | 1.554 fF | 1.554 fF |
| tt_025C_0v60 | sky130_fd_sc_hdll__nand2_1.B | half swing | 1.291 fF | 1.274 fF | 1.509 fF | 1.457 fF |
| tt_025C_1v80 | sky130_fd_sc_hdll__buf_1.A | full swing | 1.537 fF | 1.369 fF | 1.79 fF | 1.79 fF |
| tt_025C_1v80 | sky130_fd_sc_hdll__inv_1.A | full swing | 2.071 fF | 1.749 fF | 2.256 fF | 2.256 fF |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_1.A | full swing | 2.052 fF | 1.726 fF | 2.256 fF | 2.256 fF |
| tt_025C_1v80 | sky130_fd_sc_hdll__nand2_1.B | full swing | 2.046 fF | 1.75 fF | 2.229 fF | 2.191 fF |

The written files are listed in the following table.

| Corner | File | Cells | Left out |
|---|---|---|---|
| tt_025C_1v80 | tt_025C_1v80.lib | 3 | none |
| tt_025C_0v60 | tt_025C_0v60.lib | 3 | none |
| tt_025C_0v40 | tt_025C_0v40.lib | 3 | none |

## 3. sky130_fd_sc_hd_extracted

The run used 139 decks (0 from the cache) in 6 rounds, with 2415 transients. 233 points were retried with a window four times longer, 233 of these runs because the supply current was not yet static over the window's last tenth, and 0 points failed after that. 52 of the transients toggled an input with the output held, for input-pin internal power. Leakage took 3 decks, one per cell and corner.

The slew pilot ran inv_1 into four copies of itself. Its output slews and the resulting slew-axis scales are given in the following table.

| Supply | Rise slew | Fall slew |
|---|---|---|
| tt_025C 1.8 V | 1.283e-10 s | 4.265e-11 s |

| Corner | Slew scale |
|---|---|
| tt_025C_1v80 | 1.000 |

The grids of each arc are given in the following table. The worst centre is the largest miss of bilinear interpolation at a cell centre, as a share of half the specification's bound, at the last judgement.

| Cell | Arc | Corner | Grid | Added slews | Added loads | Worst centre | Where | Result |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A to Y | tt_025C_1v80 | 12 x 13 | 5 | 6 | 1.23 | cell_fall at slew 1.288e-09 s, load 9.176e-16 F | capped at six points per axis |
| sky130_fd_sc_hd__nand2_1 | A to Y | tt_025C_1v80 | 12 x 13 | 5 | 6 | 0.81 | rise_transition at slew 3.809e-11 s, load 7.041e-16 F | met |
| sky130_fd_sc_hd__nand2_1 | B to Y | tt_025C_1v80 | 12 x 11 | 5 | 4 | 0.82 | cell_fall at slew 1.288e-09 s, load 9.083e-16 F | met |
| sky130_fd_sc_hd__buf_1 | A to X | tt_025C_1v80 | 9 x 7 | 2 | 0 | 0.75 | cell_rise at slew 2.024e-10 s, load 8.816e-16 F | met |

Each arc's rise_power and fall_power hold the internal energy, which is the energy from the supply less the leakage over the window and less C VDD^2 of the load capacitor on a rising output, taken as the mean over the arc's sensitising side states. The following table gives how far the states differ, as the largest ratio of the largest to the smallest state at one point and edge and as the largest difference.

| Cell | Arc | Corner | States | Largest ratio | Largest difference | Where |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__nand2_1 | A to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__nand2_1 | B to Y | tt_025C_1v80 | 1 | one state | 0 fJ | none |
| sky130_fd_sc_hd__buf_1 | A to X | tt_025C_1v80 | 1 | one state | 0 fJ | none |

Each cell centre of a power table, and each slew interval's centre of an input pin's, is simulated and compared with the table's interpolation there. Where one misses by more than 1.5% or 0.01 fJ, whichever is larger, half the energy check's bound, that internal_power group is left out of the written library. The groups left out are given below with the centre that missed.

- sky130_fd_sc_hd__inv_1 Y from A at tt_025C_1v80: fall_power at slew 3.809175e-11 s, load 9.17585e-16 F: table -8.680045049872618e-16 J, simulated -8.904586039016462e-16 J
- sky130_fd_sc_hd__nand2_1 A input pin at tt_025C_1v80: held-input energy from the operating point, not written
- sky130_fd_sc_hd__nand2_1 B input pin at tt_025C_1v80: held-input energy from the operating point, not written
- sky130_fd_sc_hd__nand2_1 Y from A at tt_025C_1v80: fall_power at slew 1.65253e-11 s, load 7.041375e-16 F: table -2.312849321538022e-17 J, simulated -3.4214481245313334e-17 J
- sky130_fd_sc_hd__nand2_1 Y from B at tt_025C_1v80: fall_power at slew 3.809175e-11 s, load 9.08275e-16 F: table -1.2277388229814545e-16 J, simulated -1.3883966413954473e-16 J

An input pin has internal_power of its own when some state of the other inputs holds the output while the pin toggles. Its tables hold the energy from the supply less leakage, with no load term, as the mean over those states, over the corner's slew axis. The pins are given in the following table.

| Cell | Pin | Corner | Held states | Input-pin group |
|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | A | tt_025C_1v80 | 0 | none, no state holds the output |
| sky130_fd_sc_hd__nand2_1 | A | tt_025C_1v80 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hd__nand2_1 | B | tt_025C_1v80 | 1 | rise_power and fall_power over 7 slews |
| sky130_fd_sc_hd__buf_1 | A | tt_025C_1v80 | 0 | none, no state holds the output |

Leakage is the static current of the supply in an operating point per input vector, times the supply. cell_leakage_power is the mean over the vectors. The values are given in the following table.

| Cell | Corner | Per input vector | Mean |
|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | !A 0.2082 pW, A 2.711 pW | 1.46 pW |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | !A&!B 0.02112 pW, !A&B 0.2082 pW, A&!B 0.1657 pW, A&B 5.42 pW | 1.454 pW |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | !A 2.757 pW, A 2.757 pW | 2.757 pW |

Input pin capacitance was measured with the pin driven by the library's inv_1, whose own input is the corner's driver waveform at the corner's FO4 slew, in 4 decks with 8 transients (0 retried). Half swing is the charge until the pin crosses 50% over half the swing, written at the corners with the FO4 driver shape. Full swing is the whole charge over the swing, written at the corners with the kit's ramp and used for switching energy everywhere. The values are given in the following table.

| Corner | Pin | Written | Rise, half | Fall, half | Rise, full | Fall, full |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1.A | full swing | 1.807 fF | 1.678 fF | 2.235 fF | 2.235 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1.A | full swing | 2.196 fF | 1.941 fF | 2.423 fF | 2.423 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1.A | full swing | 2.194 fF | 1.939 fF | 2.484 fF | 2.483 fF |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1.B | full swing | 2.224 fF | 1.979 fF | 2.435 fF | 2.398 fF |

The written files are listed in the following table.

| Corner | File | Cells | Left out |
|---|---|---|---|
| tt_025C_1v80 | tt_025C_1v80.lib | 3 | none |

## 4. Margins

The ideal inverter (nfet_01v8 W 0.65 um L 0.15 um, pfet_01v8_hvt L 0.15 um) was solved with 24 decks. Its levels per supply and temperature are given below.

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

## 5. Cycle time under variation

The chain pass ran 50 Monte Carlo samples per library, seeds 20261 to 20310, on build/sample/models/models.lib, section tt_mc, with mismatch, and with the kit's global parameters drawn afresh for each device rather than once per sample (variation/global, not met), so no sample holds one process shift. Each sample's chain is 50 stages of the library's inv_1, each driving three more inv_1, with the input at the ideal inverter's VOL and VOH. The chain delay is the larger of the rise and fall delays, and the cycle time is the mean plus three sample standard deviations.

The cycle time per library and supply is given below.

| Library | Corner | Nominal (us) | Samples | Mean (us) | Sigma (us) | Sigma over mean | Cycle time (us) | Retried |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_0v40 | 820.4 | 50 | 932 | 51.89 | 0.0557 | 1088 | 0 |
| sky130_fd_sc_hdll | tt_025C_0v40 | 443.7 | 50 | 619.4 | 74.69 | 0.1206 | 843.5 | 1 |

The pass used 4 chain decks of at most 25 samples, 0 of them from the cache. Retry decks, one per sample whose points missed a crossing, with windows four times longer: 1. The simulated decks took 15.9 s of wall time per sample over all its supplies, and the largest resident memory of one chain deck was 89 MiB.

The on-current |ID| at |VGS| = |VDS| = 0.400 V of single devices, over 20 samples with seeds from 20261, is given below per variation (tables/device_spread.csv). None is the run's tt section. A device receives a variation when its current differs between samples. Twin apart is the largest |I(twin) - I| / I over the samples, the twin an identical device at the same bias placed after every device: a draw shared by the whole sample would leave it at zero.

| Device | Variation | Mean (nA) | Sigma over mean | Least (nA) | Greatest (nA) | Receives | Twin apart |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | none | 0.9422 | 0.000 | 0.9422 | 0.9422 | nominal | 0.0000 |
| sky130_fd_pr__nfet_01v8 | global | 0.9619 | 0.056 | 0.8456 | 1.059 | yes | 0.2959 |
| sky130_fd_pr__nfet_01v8 | mismatch | 1.292 | 0.797 | 0.2848 | 4.784 | yes | 7.2154 |
| sky130_fd_pr__nfet_01v8 | both | 1.327 | 0.838 | 0.2919 | 5.316 | yes | 7.0092 |
| sky130_fd_pr__pfet_01v8_hvt | none | 0.1211 | 0.000 | 0.1211 | 0.1211 | nominal | 0.0000 |
| sky130_fd_pr__pfet_01v8_hvt | global | 0.1265 | 0.199 | 0.09272 | 0.1897 | yes | 0.5517 |
| sky130_fd_pr__pfet_01v8_hvt | mismatch | 0.1162 | 0.382 | 0.05443 | 0.2454 | yes | 3.8445 |
| sky130_fd_pr__pfet_01v8_hvt | both | 0.1219 | 0.426 | 0.046 | 0.2325 | yes | 2.2873 |
| sky130_fd_pr__special_nfet_01v8 | none | 0.6925 | 0.000 | 0.6925 | 0.6925 | nominal | 0.0000 |
| sky130_fd_pr__special_nfet_01v8 | global | 0.6925 | 0.000 | 0.6925 | 0.6925 | no | 0.0000 |
| sky130_fd_pr__special_nfet_01v8 | mismatch | 1.011 | 1.081 | 0.09656 | 4.667 | yes | 22.3475 |
| sky130_fd_pr__special_nfet_01v8 | both | 1.011 | 1.081 | 0.09656 | 4.667 | yes | 22.3475 |

## 6. Failure rates under variation

The failure pass ran every failure bench of each library on samples 0 to 49 (seeds 20261 to 20310, those of the chain pass) with mismatch, and with the kit's global parameters drawn afresh for each device rather than once per sample (variation/global, not met), so no sample holds one process shift. Each phase lasts the cycle time of its library and supply. A sample fails a check when any phase of it fails. A rate of N samples resolves 1/N, so no failure is printed as a bound, < 1/N. The pass used 4 decks, 0 of them from the cache, and the simulated decks took 3.94 s of wall time per sample over every bench and supply.

The rates of sky130_fd_sc_hd are given below, with the cycle time of each supply. A rate marked with a drop to zero is zero at the next higher supply.

| Cell | Check | Corner | Cycle time (us) | Failures | Rate | Resolution | Next supply |
|---|---|---|---|---|---|---|---|
| inv_1 | output low | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| inv_1 | output high | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| nand2_1 | output high | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| nand2_1 | output low | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtp_1 | write high | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtp_1 | hold high | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtp_1 | write low | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtp_1 | hold low | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtn_1 | write high | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtn_1 | hold high | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtn_1 | write low | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtn_1 | hold low | tt_025C_0v40 | 1088 | 0 of 50 | < 1/50 | 0.02 |  |

The rates of sky130_fd_sc_hdll are given below, with the cycle time of each supply. A rate marked with a drop to zero is zero at the next higher supply.

| Cell | Check | Corner | Cycle time (us) | Failures | Rate | Resolution | Next supply |
|---|---|---|---|---|---|---|---|
| inv_1 | output low | tt_025C_0v40 | 843.5 | 0 of 50 | < 1/50 | 0.02 |  |
| inv_1 | output high | tt_025C_0v40 | 843.5 | 0 of 50 | < 1/50 | 0.02 |  |
| nand2_1 | output high | tt_025C_0v40 | 843.5 | 0 of 50 | < 1/50 | 0.02 |  |
| nand2_1 | output low | tt_025C_0v40 | 843.5 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtn_1 | write high | tt_025C_0v40 | 843.5 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtn_1 | hold high | tt_025C_0v40 | 843.5 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtn_1 | write low | tt_025C_0v40 | 843.5 | 0 of 50 | < 1/50 | 0.02 |  |
| dlxtn_1 | hold low | tt_025C_0v40 | 843.5 | 0 of 50 | < 1/50 | 0.02 |  |

The energy per operation is the charge that each cell's own supply source delivers over its energy phases, times the supply, over the number of operations. A combinational cell's operation is one output rise and fall driven by its first input over two phases, and a latch's four scored phases are four operations. The leakage part is the supply current at each energy phase's end times the supply and the phase time, and the dynamic part is the rest. Each value is a mean over the samples, the energy with its standard error.

The energy per operation of sky130_fd_sc_hd is given below.

| Cell | Corner | Energy (fJ) | Standard error (fJ) | Dynamic (fJ) | Leakage (fJ) | Samples |
|---|---|---|---|---|---|---|
| inv_1 | tt_025C_0v40 | 1.037 | 0.0015 | 1.009 | 0.02816 | 50 |
| nand2_1 | tt_025C_0v40 | 1.097 | 0.0038 | 1.058 | 0.03808 | 50 |
| dlxtp_1 | tt_025C_0v40 | 0.8209 | 0.0024 | 0.7478 | 0.07316 | 50 |
| dlxtn_1 | tt_025C_0v40 | 0.8256 | 0.0035 | 0.7523 | 0.07335 | 50 |

The energy per operation of sky130_fd_sc_hdll is given below.

| Cell | Corner | Energy (fJ) | Standard error (fJ) | Dynamic (fJ) | Leakage (fJ) | Samples |
|---|---|---|---|---|---|---|
| inv_1 | tt_025C_0v40 | 1.084 | 0.001 | 1.07 | 0.01469 | 50 |
| nand2_1 | tt_025C_0v40 | 1.142 | 0.0017 | 1.119 | 0.02234 | 50 |
| dlxtn_1 | tt_025C_0v40 | 0.8384 | 0.00098 | 0.7918 | 0.04656 | 50 |

The minimum-energy supply of each cell is the grid supply of least mean energy, refined by the vertex of the parabola through it and its two neighbours. A least energy at the lowest or highest supply only bounds the minimum. The supplies are given below with the least mean energy on the grid. A dash marks a cell that the library does not run.

| Cell | sky130_fd_sc_hd | sky130_fd_sc_hdll |
|---|---|---|
| inv_1 | one supply only, 1.037 fJ at 0.400 V | one supply only, 1.084 fJ at 0.400 V |
| nand2_1 | one supply only, 1.097 fJ at 0.400 V | one supply only, 1.142 fJ at 0.400 V |
| dlxtp_1 | one supply only, 0.8209 fJ at 0.400 V | - |
| dlxtn_1 | one supply only, 0.8256 fJ at 0.400 V | one supply only, 0.8384 fJ at 0.400 V |

The probe device (an nfet_01v8 of W 0.65 um and L 0.15 um with gate and drain at the supply, the last instance of both the chain and the failure decks) gives the on-current of one device of sample k in both passes. Equal currents would mean that sample k drew the same values for that device in both passes. The comparison is given below.

| Library | Sample and supply pairs | Equal within 1e-6 | Median of failure over chain current |
|---|---|---|---|
| sky130_fd_sc_hd | 50 | 0 | 1.1212 |
| sky130_fd_sc_hdll | 50 | 0 | 0.8633 |

## 7. Failures at tt without variation

Every phase lasts the nominal delay of the library's 50-stage FO4 chain without variation. Inputs are driven at the ideal inverter's VOL and VOH, a high output passes at or above VOH and a low one below VOL. The stage used 13 decks.

The nominal chain delay per library and supply is given below.

| Library | Corner | Rise delay (us) | Fall delay (us) | Phase time (us) | Fastest transition (ns) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd | tt_025C_0v40 | 796.1510 | 820.3710 | 820.3710 | 6491.07 |
| sky130_fd_sc_hd | tt_025C_0v60 | 9.6164 | 9.8965 | 9.8965 | 65.75 |
| sky130_fd_sc_hdll | tt_025C_0v40 | 443.7180 | 437.9490 | 443.7180 | 4316.00 |
| sky130_fd_sc_hdll | tt_025C_0v60 | 6.2691 | 6.3296 | 6.3296 | 50.67 |

The verdicts are given below, one row per cell and check over the supplies run, with the least margin over every phase and supply. tables/failures_nominal_LIBRARY.csv holds each supply's row.

| Library | Cell | Check | Supplies passed | Failing supplies | Least margin (mV) | At |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd | inv_1 | output low | 2 of 2 | none | 14.72 | tt_025C_0v60, A=1 |
| sky130_fd_sc_hd | inv_1 | output high | 2 of 2 | none | 14.61 | tt_025C_0v40, A=0 |
| sky130_fd_sc_hd | nand2_1 | output high | 2 of 2 | none | 14.60 | tt_025C_0v40, A=1 B=0 |
| sky130_fd_sc_hd | nand2_1 | output low | 2 of 2 | none | 14.72 | tt_025C_0v60, A=1 B=1 |
| sky130_fd_sc_hd | dlxtp_1 | write high | 2 of 2 | none | 14.61 | tt_025C_0v60, write high |
| sky130_fd_sc_hd | dlxtp_1 | hold high | 2 of 2 | none | 14.61 | tt_025C_0v60, hold high |
| sky130_fd_sc_hd | dlxtp_1 | write low | 2 of 2 | none | 14.72 | tt_025C_0v60, write low |
| sky130_fd_sc_hd | dlxtp_1 | hold low | 2 of 2 | none | 14.72 | tt_025C_0v60, hold low |
| sky130_fd_sc_hd | dlxtn_1 | write high | 2 of 2 | none | 14.61 | tt_025C_0v60, write high |
| sky130_fd_sc_hd | dlxtn_1 | hold high | 2 of 2 | none | 14.61 | tt_025C_0v60, hold high |
| sky130_fd_sc_hd | dlxtn_1 | write low | 2 of 2 | none | 14.72 | tt_025C_0v60, write low |
| sky130_fd_sc_hd | dlxtn_1 | hold low | 2 of 2 | none | 14.72 | tt_025C_0v60, hold low |
| sky130_fd_sc_hdll | inv_1 | output low | 2 of 2 | none | 14.72 | tt_025C_0v60, A=1 |
| sky130_fd_sc_hdll | inv_1 | output high | 2 of 2 | none | 14.61 | tt_025C_0v60, A=0 |
| sky130_fd_sc_hdll | nand2_1 | output high | 2 of 2 | none | 14.61 | tt_025C_0v60, A=1 B=0 |
| sky130_fd_sc_hdll | nand2_1 | output low | 2 of 2 | none | 14.72 | tt_025C_0v60, A=1 B=1 |
| sky130_fd_sc_hdll | dlxtn_1 | write high | 2 of 2 | none | 14.61 | tt_025C_0v60, write high |
| sky130_fd_sc_hdll | dlxtn_1 | hold high | 2 of 2 | none | 14.61 | tt_025C_0v60, hold high |
| sky130_fd_sc_hdll | dlxtn_1 | write low | 2 of 2 | none | 14.72 | tt_025C_0v60, write low |
| sky130_fd_sc_hdll | dlxtn_1 | hold low | 2 of 2 | none | 14.72 | tt_025C_0v60, hold low |
