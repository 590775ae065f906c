======
Method
======

1. Flow
=======

A run configuration in runs/ names the libraries, cells and corners. For each library Tavlo reads the kit's
tt_025C_1v80 Liberty header and the listed cells, prepares each cell's netlist (section 2), runs a slew pilot,
characterises every arc in rounds of ngspice sessions, and writes one Liberty file per corner into
build/RUN/lib/LABEL/CORNER.lib with a short report in build/RUN/report.md. LABEL is the library's name unless the
configuration gives another, as it does for the extracted hd cells. Corners that share
process and temperature share their decks, so one session sweeps supply, input slew and load for one cell and
related pin. The stages of a run (the model library, a library's tables, margins, the chain pass and the failure
benches), with the run's configuration and report, are in src/flow, and the command line and the check runners in
src/tavlo.

2. Netlists
===========

Three kinds of netlist are characterised. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Library
     - Source
     - Preparation
   * - sky130_fd_sc_hd
     - The kit's SPICE netlist
     - The cell's subcircuit tree is cut into build/RUN/netlists/CELL.spice, cards as written
   * - sky130_fd_sc_hdll
     - The kit's CDL netlist, the only transistor view that the hdll library ships
     - Cut the same way, each device card converted into the form of the kit's ngspice models
   * - sky130_fd_sc_hd, extracted
     - build/extracted/CELL.spice, written by ``signoff extract`` from the kit's layout with Magic (parasitics "c")
     - None. The decks include the file exactly as it was written

A CDL device card is converted as sign-off converts it, so that both simulate the same circuit. A MOSFET or diode
whose model names a kit device without its sky130_fd_pr__ prefix gains the prefix and becomes an X instance of the
model's subcircuit. A MOSFET drops topography, area and perim, which the model subcircuits do not declare, and keeps
m, w, l, mult, sa, sb and sd. CDL's ``$`` comments are removed and ``$[NAME]`` is read as NAME. Sizes in the CDL are
already in um, the unit of the models' scale. Note that the hdll inverter's pfet is 0.18 um long, where hd's is
0.15 um.

The hdll library states a slew derate of 0.75 where hd states 1. Every transition that Tavlo writes is the measured
20% to 80% time divided by the library's own derate, and every input ramp is built from the same derate (section 4).

3. Decks
========

A deck is a template from templates/ filled with the circuit, followed by a generated control block. The templates
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Template
     - Circuit
   * - nldm_arc.sp
     - The cell with a PWL source on every input, a supply of its own and a load capacitor
   * - fanout.sp
     - The library's inv_1 driving four copies of itself, for the slew pilot
   * - leakage.sp
     - The cell with DC inputs, for its supply current at an operating point
   * - driver_waveform.sp
     - Six of the library's inv_1 in an FO4 chain whose side loads each drive four inv_1, for the driver shapes
       (section 13)
   * - pin_capacitance.sp
     - An input pin driven by the library's inv_1, the cell's output into four inv_1, or a capacitor in the pin's
       place (section 7)

Every deck's text sets ``.option gmin=1e-15 method=gear chgtol=1e-18``, except that the chain template integrates
with ``method=trap`` (section 12) and the small device decks keep the default method. The default gmin adds about
0.4 pA to an inv_1 that leaks tens of femtoamperes at 0.40 V, and the default chgtol is larger than the charge on a
femtofarad node at 0.40 V. The models come from the run's model library (section 14), in the corner's process
section, which holds the kit's combined library with only the bins of the run's devices.

Each point of a session alters the supply, the input PWL sources and the load, runs one transient, measures, echoes
one result line and ends with ``destroy all``, so that a measurement that fails cannot leave the previous point's
value behind. ``alterparam`` is never used. The runner starts ``ngspice -b`` with its standard output line-buffered
through ``stdbuf -oL``, one process per worker, in a folder of its own whose .spiceinit holds only
``set num_threads=1``, ``set ngbehavior=hsa`` and ``set ng_nomodcheck``. The last hides model-check warnings.

4. Measurements
===============

Delay runs from the input's 50% crossing to the output's 50% crossing. Transition runs between the 20% and 80%
crossings of the output, divided by the slew derate. Both sets of thresholds and the derate are read from the kit's
header. The input edge is the corner's driver waveform. At a corner that the kit ships (tt_025C_1v80) it is the
kit's straight ramp, whose full swing lasts the slew times the derate over the share of the swing between the slew
thresholds, which is slew / 0.6 for the kit's 20% and 80%. At every other corner it is the library's FO4 driver
shape of section 13, scaled so that its 20% to 80% time is the slew times the derate. The window of a shaped edge
counts its whole length from rail to rail where a ramp's counts the ramp.

The window of a point is placed from the kit's 1.80 V table of the same arc, read at the slew divided by a slew scale
and multiplied by that scale. The input edge starts a twentieth of its own length plus half the expected transition
after time 0, and the largest step is one fiftieth of the expected transition, both at the corner's slew scale
(section 5). The transient ends three delays and transitions after the input edge, taken as the longer of the
estimates at the corner's slew scale and at the scale of the output edge alone, the pilot's slew of that edge at the
supply over the same at 1.80 V. The inverter's two edges slow down unequally near threshold: in a sample run before this rule hdll's
falling output slowed 143670 times at 0.40 V and its rising output 31590 times, where the mean gave 63725, and 42
nand2_1 points with falling outputs ended before their output reached 20% and ran again. Since start and step keep
the corner's slew scale and no window is shorter than before, the end of the window only decides whether a crossing
is seen. A point whose measurement fails is run once more with a window four times longer, and is a failed point
after that. A failed point is never given a value. The kit's tables
place windows only and are never written.

An empty value or a measure-failure line fails a point. Any other error line, an unparsed result line, a repeated
point or a non-zero exit status fails the deck, and the run stops.

5. Grids
========

Every table starts from the kit cell's own index values at 1.80 V. The load axis is kept. The slew axis is
multiplied by the corner's slew scale: the mean of the rising and falling output slews of inv_1 driving four inv_1
at that supply, over the same at 1.80 V, each measured with the kit's fastest input slew. The pilot has no time
scale to start from, so each supply runs windows of 0.1 ns to 10 ms, and the shortest window in which the output
edge spans at least a hundredth of the window gives the slew. At 1.80 V the scale is exactly 1, so the kit's axes are
used as they are. Below 0.50 V the slew axis starts from ten points spaced evenly in log over the same span.

After the grid has run, the centre of every cell of every table is simulated, halfway along both axes. A centre that
misses bilinear interpolation of its cell by more than half the specification's bound (the larger of arc_error_pct
of the direct value and arc_error_ps, read from the locked limits file that the run names) marks its cell. The
midpoints of each marked cell's four edges are then simulated, and the axis whose edge midpoints miss straight-line
interpolation by more gains the interval's midpoint. The worst intervals are split first, and at most six points are
added per axis. Where that count is reached, the remaining worst centre is stated in the report.

6. Arcs and side states
=======================

The arcs of an output come from its Liberty function. For every input, each assignment of the other inputs for which
the output follows that input is a sensitising side state, and every state is simulated at every point. A unate
input gives one timing group without ``when``, holding at each point the delay of the slowest state and that state's
transition. An input with both senses gives one group per state, each with its own ``when``.

7. Pin capacitance
==================

STA uses an input pin's capacitance as the load that its driver sees. Near threshold the receiving cell draws much of
its charge late, while its own output switches, after the driver's 50% point. So at the corners with the FO4 driver
shape rise_capacitance and fall_capacitance are the charge that the pin draws from the start of its edge until it
crosses 50% of the swing, divided by half the swing, and capacitance is their mean. At the corners with the kit's
ramp they are the full-swing charge over the swing, because there the ramp's fast stages and the full-swing load
cancel (design review, R30).

Both values are measured at every corner in one deck per cell and pin (templates/pin_capacitance.sp). The pin is
driven by the library's inv_1 through a zero-volt source that measures its current, and the inverter's own input is
the corner's driver waveform at the corner's FO4 slew of that edge, the edge of the driver deck's stage 4 at the
shaped corners and the slew pilot's at the ramp corners. The cell's other inputs hold the first sensitising state of
the pin's first arc, and its output drives four inv_1 of its library. The window holds the driver's input edge and
ten of the pin's expected 20% to 80% times, and the largest step is a fiftieth of the faster of the two edges. The pin
must end within 1% of the supply of its rail, or the point runs once more with a window four times longer and then
fails, and the cell is left out.

The run writes both values of every pin to tables/capacitance_LIBRARY.csv, with the driver's slew and 50% delay, and
the report gives them side by side. The Liberty header of a shaped corner says that its capacitances are for timing,
and by how much the full-swing charge, which switching energy needs, is larger there. In the CI run of 9403f1c the
full-swing value was 14.8 to 24.5% larger at hd 0.40 V (inv_1 A 1.132 / 1.153 fF to its 50% point
and 1.391 fF over the swing), and at 1.80 V hd inv_1 A drew 1.861 / 1.618 fF to its 50% point and 2.056 fF over the
swing.

8. Cache
========

Results are cached in build/cache/KEY.txt. The key is a SHA-256 over the deck text, the workers' .spiceinit text, the
ngspice version text and the contents of every file the deck includes, followed through nested includes and model
library sections. Decks name their netlists relative to the worker folders, so a copy of the project in another
folder reuses the cache. Only runs that exit with status 0 are stored.

9. The project's own checks
===========================

Eight checks judge what a run wrote here. Six judge the written models as designs use them (mapping, paths, chain,
capacitance, energy and power), and two judge the margins and the failure benches of sections 10 and 11. Three more stand behind the
Monte Carlo chain pass (section 12). Each runs on what a run wrote, with
``tavlo check NAME runs/RUN.toml``, writes its compared points to build/RUN/checks/NAME.csv, and exits non-zero when it
fails or cannot run. A missing or unreadable Liberty file, a tool that cannot start or exits non-zero, and an output
line that the check does not understand are failures, never passes.

The mapping check runs Yosys on designs/mapping_sample.v (a four-bit adder with an equality compare) once for every
written Liberty file. synth/mapping.ys reads the Liberty file's cells as black boxes, synthesises without abc, maps
with ``abc -liberty`` and reports with ``stat -liberty``. It fails on any log line that holds the word warning, on any
cell of the stat section that the Liberty file does not define, and on a chip area that differs from the cell counts
times the Liberty's areas. The abc script is Yosys's default for a Liberty file with its scorr step left out, because
scorr prints "The network is combinational" for every combinational design. abc needs a buffer and at least three
cell classes, so buf_1 is characterised in every library (design review, R23).

The paths check reads designs/timed_path.v, a structural netlist of sixteen stages of inv_1, nand2_1 and buf_1 whose
NAND side inputs are tied to 1'b1, with six extra loads off the path. The same parsed netlist gives the Verilog that
OpenSTA reads, with the library prefix replaced for hdll, and the ngspice deck, so the two cannot disagree. OpenSTA
(sta/path_delay.tcl) takes the constant as logic 1 on the pin, and ngspice ties the pin to the supply. Per corner, the
input slew and output load are the middle index values of the written inv_1 A to Y cell_rise table. The ngspice input
is the corner's driver waveform at that slew, built from the library's own thresholds and derate as in section 4:
the kit's ramp at 1.80 V and the FO4 shape of tables/driver_LIBRARY.csv at the other corners. The error of a row is
|STA / ngspice - 1| for one library, corner and input edge, and the check passes when the worst row is within the
specification's 10%.

The chain check times, at every corner of every library that the kit does not ship and whose run writes inv_1, a
nominal 50-stage FO4 chain of inv_1 whose side loads each drive four inv_1 (the circuit of the driver deck,
50 stages long, and one more inverter loaded like a side load after the last stage). The same chain is the Verilog
that OpenSTA times and the ngspice deck (templates/loaded_chain.sp) of the library's netlists. The input slew of
each edge is the corner's FO4 slew of that edge from tables/driver_LIBRARY.csv, given to OpenSTA for that edge and
driving ngspice with the FO4 shape. Per input edge, the delay from the input's 50% point to the 50th stage's and that
stage's 20% to 80% time over the derate (the end slew) are compared, |STA / ngspice - 1| within the specification's
10% for timed paths. The chain deck integrates with the trapezoidal rule at a fifth of the faster FO4 20% to 80%
time, as the chain pass of section 12 does. At hd 0.40 V that moved the delays by 0.04% and the end slews by 0.1%
(rise) and 0.8% (fall) from gear at a twentieth, in a probe deck of this chain, at a third of the time.

The capacitance check judges the pin capacitances of section 7 by a second method at every corner that the run
writes. At the shaped corners it finds, by a secant of at most six runs from the Liberty value and 1.1 times it, the
capacitor that gives the library's inv_1, driven as in section 7, the same 50% delay as the real pin, and requires
|Liberty / capacitor - 1| within 1% for each pin and edge. At the ramp corners it steps the pin from 0 V to the
supply in 360 steps, runs a 1 kHz AC analysis at each step with the other inputs sensitising and the output loaded by
four inv_1 (templates/pin_quasistatic.sp), and integrates the small-signal capacitance over the sweep by the
trapezoid rule. That quasi-static charge over swing must lie within 10% of both rise_capacitance and
fall_capacitance. A secant that does not match within six runs, or a pin that does not settle, cannot run and fails.

The energy check (``tavlo check energy``) judges the written internal power at points off the written grid in both
axes, per table the centre of a middle cell and of the last cell (for an input pin's one-axis table the centres of a
middle and of the last slew interval), at every library and corner of the run. Each point is simulated directly with
the arc's NLDM deck, the corner's driver waveform and load capacitor, in a window four times the characteriser's
retry window (sixteen times its first) and a quarter of its step, with tail runs where the current still falls, and
the internal energy is taken as in section 17, the mean over the sensitising side states. The written table,
interpolated bilinearly, must lie within the larger of 3% and 0.02 fJ of the direct value at every point. A missing
Liberty file or table, a garbled table and a direct run that fails cannot run and fail the check.

The power check (``tavlo check power``) makes three second calculations of the written power figures, each tight
enough to catch a factor of 2 or an exchange. Leakage: the written leakage_power of inv_1 at 0.40 V for A low and A
high against the off-current of the single nfet and the single pfet of the run's inv_1 netlist, each simulated alone
at the same bias, times the supply, within 5%. Internal power (R20): a 10-stage inv_1 chain at 0.60 V
(templates/power_chain.sp), each node loaded by 3 fF and the next stage, the input at the corner's FO4 slew, odd and
even stages on two supplies so that one feeds only falling outputs and the other only rising ones. Each source's
energy less its leakage must lie within 5% of the sum over its stages of the written rise_power or fall_power,
looked up at the stage's measured input slew and its load (3 fF plus the Liberty pin capacitance), plus C VDD squared
on each rising net with C the 3 fF and the next pin's full-swing charge over swing. Energy per operation (R21):
inv_1 at 0.40 V from tables/energy_LIBRARY.csv against (four loads' full-swing capacitance plus the output's own)
times VDD squared plus the leakage over two cycle times, within 5%. The output's own capacitance is the written
rise_power plus fall_power at the bench's ramp and load over VDD squared. The leakage part is checked on its own
against the nominal bench's static current at A low and A high times VDD and one cycle time each, within -5% to
+80%: a Monte Carlo mean of leakage lies above its nominal value, and 300 samples of the bench gave 1.34 times the
nominal in hd and 1.19 in hdll.

Two second calculations stand behind the checks. OpenSTA's delay of a one-stage inverter path equals the table
value of a hand-written Liberty file at a grid point within 0.1%, and the path deck's delay of one hd inv_1 at
1.80 V equals that of an independently written ngspice deck within 1%, its rise and fall being 72% apart
(PathToolTest).

The margins check compares the ideal inverter's levels at 0.40 V and 0.625 V, 25 C, with the closed-form transfer
curve of a symmetric subthreshold inverter, whose input as a function of its output is VDD / 2 + (n kT / 2q)
ln[(1 - exp(-(VDD - Vout) q / kT)) / (1 - exp(-Vout q / kT))]. The slope factor n is measured on the kit's nfet_01v8
(W 0.65 um, L 0.15 um, VDS = VDD) from its drain currents at VGS = VDD / 2 - 25 mV and VDD / 2 + 25 mV, in a deck of
the check's own (templates/nfet_slope.sp). Each level is compared by its distance to its own rail, VOL and VIL from
ground and VOH and VIH from the supply, and the ratio of the solver's distance to the closed form's must lie between
0.8 and 1.25. The closed form leaves out DIBL and gives both devices one slope factor, and in the sample run the
ratios lay between 0.929 (VIH at 0.40 V) and 1.055 (VOL at 0.40 V), with n 1.450 at 0.40 V and 1.461 at 0.625 V. A
factor of 2 in any level and an exchange of VOH and VOL fall far outside the bound.

The levels check reads the input levels that the failure benches sampled at the cell's pins at the end of every phase
(build/RUN/failures/levels_LIBRARY.csv) and requires each to lie within 1 mV of VOH for a logic 1 and of VOL for a
logic 0, taken from tables/margins.csv at the bench's supply and temperature.

Two more second calculations stand behind the failure stage (FailureStageTest). The chain deck's delays at 1.80 V
equal those of an independently written 50-stage deck within 1%, and its last-stage transitions within 2%, the two
transitions being more than 10% apart. The inverter bench's output at the end of its scored phases at 0.60 V equals
the operating point of a hand-written deck with the input held at VOH or VOL within 0.1 mV.

10. Margins
===========

The failure criteria of the minimum-energy study (sections 3.1 and 3.2) rest on the static margins of an ideal
inverter at the same supply. Tavlo's ideal inverter is one nfet_01v8 (W 0.65 um, L 0.15 um) and one pfet_01v8_hvt
(L 0.15 um) whose width is solved, per supply and temperature, so that its switching voltage VM equals VDD / 2 at tt
without mismatch. Both libraries are judged against the same inverter. ``tavlo margins runs/NAME.toml`` solves every
supply of the grid (0.400 to 0.625 V in 25 mV steps) at each temperature that the configuration's [margins] names,
and writes build/NAME/tables/margins.csv.

VM is the voltage of the inverter with its input tied to its output. It is not monotonic in the pfet width, since the
model is binned (at 125 C and 0.40 V it rises from 0.1987 V at 0.42 um to 0.2196 V at 0.75 um and falls again to
0.2172 V at 1.33 um), so the solver first scans 83 widths from 0.42 um to 1000 um, 24 per decade, and takes the
narrowest adjacent pair whose VM straddles VDD / 2. A supply with no such pair fails with the range of VM that the
scan saw. Inside the bracket ten halvings of the width ratio follow, each evaluating the geometric midpoint, so
the final bracket is a ratio of 1.0001 wide. Each step is one deck per temperature, and a width change is
``alterparam`` and ``reset``, which re-read the binned model. The transfer curve is then swept from 0 V to the supply
in 1 mV steps at the end of the bracket whose VM lies nearer VDD / 2. The gain is the slope between neighbouring
samples, placed at their midpoint. VIL is the input where the gain first reaches -1 and VIH where it last leaves -1,
each interpolated linearly, and VOH and VOL are the outputs there.

At -40 C the pfet_01v8_hvt is too weak. VM rises with width up to about 1000 um and then stops moving (the same VM
at 1000, 2000, 5000, 10000 and 20000 um in a probe at 0.40 V), and the largest VM it reaches lies 8.5 mV below
VDD / 2 at 0.40 V and 4.1 mV below at 0.625 V. So -40 C has no margins, and it stands on signoff/pending.

11. Failure benches
===================

``tavlo failures runs/NAME.toml`` runs, at tt without variation, a bench for each cell that a library lists in
failure_cells, at each corner of [failures]. It reads tables/margins.csv first and stops on a missing or garbled
table, or one without a row for a corner's supply and temperature.

Each cell has a supply source of its own, its inputs are PWL sources, and its output drives four inv_1 of its library
on a separate supply. A logic 1 is driven at VOH and a logic 0 at VOL of the ideal inverter at that supply, so the
inputs carry the DC offset of the minimum-energy study's section 3.1. Every phase lasts one phase time, and the
output and every input pin are sampled at each phase's end. A high output passes at or above VOH and a low output
passes below VOL. A check fails when any of its phases fails, and the earliest failing phase is recorded. The phase
sequences are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell kind
     - Phases
     - Checks
   * - combinational
     - Every input vector in Gray order, the first input as the most significant bit, then the first vector again.
       The first phase only sets the starting state (design review, R15).
     - output high, output low
   * - latch
     - Unscored write 0 and disable with D=1 half a phase later, then write high, hold high, write low and hold
       low. A hold phase closes the enable at its start and changes D half a phase later (R12).
     - write high, hold high, write low, hold low

A latch is recognised by the latch group of the kit's Liberty, whose enable names its polarity (GATE for dlxtp_1,
!GATE_N for dlxtn_1), and its output is the pin whose function is the latch's state. The expected output of a
combinational phase is the Liberty function of the kit's cell.

These benches run without variation, so the phase time here is the nominal delay of the library's 50-stage
fanout-of-four chain at that supply, and the tables and the report say so. The failure pass under variation
(section 15) takes the cycle time of section 12 instead. The chain is 50 stages
of the library's inv_1, each driving the next and three more inv_1, the last driving four, with the input rising from
VOL to VOH and falling back. Its delay is the larger of the two 50% to 50% delays from the input to the 50th stage.
Its window comes from the fanout-of-four slew pilot of section 4: each edge gets 150 pilot transitions, and a point
that misses a crossing gets a window four times longer, at most twice. Its largest step is one fifth of the pilot's
faster transition, and the benches' largest step is one fifth of the chain's faster last-stage transition. Each
bench input ramp lasts the chain's mean 20% to 80% transition over 0.6.

The hdll CDL draws the 0.36 um nfets of its dlxtn_1 as nfet_01v8, which no bin of the combined library's nfet_01v8
covers (ngspice stops with "could not find a valid modelname"). The hd SPICE names the same latch devices
sky130_fd_pr__special_nfet_01v8, so the CDL conversion of section 2 writes an nfet_01v8 narrower than 0.42 um as
sky130_fd_pr__special_nfet_01v8. Sign-off's own conversion keeps nfet_01v8.

The stage writes tables/chain_LIBRARY.csv (rise and fall delays and last-stage transitions per supply),
tables/failures_nominal_LIBRARY.csv (one row per cell, check and supply, with its verdict, first failing phase, least
margin, phase time and where the phase time comes from) and failures/levels_LIBRARY.csv (every input pin at every
phase's end, which the levels check reads).

12. Monte Carlo and the cycle time
==================================

``tavlo cycle runs/NAME.toml`` runs the chain pass of the configuration's [montecarlo]: base seed S, sample count N,
temperature, supplies of the grid and libraries. ``tavlo run`` runs it after the margins and before the failure
benches. It needs tables/margins.csv, whose VOL and VOH drive the chain's input.

Models. The combined library's tt_mm section sets MC_MM_SWITCH (mismatch) and its mc section sets MC_PR_SWITCH
(global process variation), never both. The run's model library (section 14) holds three sections of Tavlo's own,
tt_mc (both switches 1), tt_mc_global (MC_PR_SWITCH alone) and tt_mc_mismatch (MC_MM_SWITCH alone). Each takes the
mc section's parameters and every file the mc section includes, in its order, with the run's devices in place of the
continuous device files. Of tt_mm's legacy corner files, only the two files of sky130_fd_pr__special_nfet_01v8 are taken
(its tt.pm3 and mismatch.corner files, which corners/tt.spice includes), since the hd latches and the converted
hdll latch use that device and the mc section does not define it. The rest of tt_mm's legacy files define again what
the mc section's montecarlo.spice defines. With corners/tt.spice included whole, ngspice printed 96 warnings of the
form "Warning: redefinition of .subckt NAME, ignored" in a probe. The result parser fails a deck on any warning of a
redefinition or of a command ignored, so no such warning is accepted. ``setseed 0`` is one such ignored command in
ngspice 45, so seeds start at 1.

Device spread. The pass measures the on-current |ID| at |VGS| = |VDS| = the lowest supply of the pass of three
devices, nfet_01v8 (W 0.65 um, L 0.15 um) and pfet_01v8_hvt (W 1.0 um, L 0.15 um) as in inv_1, and
special_nfet_01v8 (W 0.36 um, L 0.15 um) as in the hd latches, over 20 samples in each section, and at tt without
variation (templates/device_current.sp, tables/device_spread.csv). The kit multiplies each random draw by its
switch, so sample k draws the same numbers in every section and the rows of one device are paired. In the sample
run (runs/sample.toml, seeds 20261 to 20280) at 0.40 V and 25 C, the spread is given in the following table as sigma
over mean.

.. list-table::
   :header-rows: 1

   * - Device
     - Global alone
     - Mismatch alone
     - Both
   * - nfet_01v8
     - 0.056
     - 0.797
     - 0.838
   * - pfet_01v8_hvt
     - 0.199
     - 0.382
     - 0.426
   * - special_nfet_01v8
     - 0, every sample at the nominal current
     - 1.081
     - 1.081

So nfet_01v8 and pfet_01v8_hvt receive both variations, and special_nfet_01v8 receives mismatch alone. Each spread
deck also holds an identical twin of every device at the same bias, placed after all of them, and tables/device_spread.csv
gives the largest share by which a twin's current lies from its device's over the samples. A draw shared by the whole
sample would leave it at zero. In the sample run of the CI run of 0e9e8fc (seeds 20261 to 20280, 0.40 V), under the
global section alone the twin of nfet_01v8 lay up to 0.296 from its device and that of pfet_01v8_hvt up to 0.552,
and special_nfet_01v8, which receives no global variation, at 0. So ngspice draws the kit's global parameters afresh for each
device. The kit writes each as an expression holding AGAUSS, and in a probe deck two voltage sources that read
sw_polycd under one seed took two different values, so each reading evaluates it again.
The global variation of a run is therefore a second, smaller per-device spread and not one process shift per sample,
which signoff/pending lists as not met. Its model files
hold MC_MM_SWITCH terms and no MC_PR_SWITCH term, so the latches' special nfets carry no global process variation.
Which global parameters vary was read from a probe deck of five seeds, 20261 to 20265, under tt_mc_global of the
sample run's models.lib, which held the mc section's files whole. The deck prints every parameter that the mc section's files draw, after ``setseed`` and
``mc_source``, and its on-currents equal the sample run's first five global samples. The line widths sw_polycd and
sw_activecd vary, and they are the only varying parameters that the model text of nfet_01v8 and pfet_01v8_hvt reads.
Their global threshold shifts (sw_vth0_sky130_fd_pr__nfet_01v8_mc and sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc) are
constants of 0. The five junction capacitances (sw_nsd_pw_cj, sw_psd_nw_cj, sw_nw_pw_cj, sw_pw_dnw_cj and
sw_dnw_sub_cj), sw_nldd, sw_cap_mim_ca and the resistances that the kit writes with GAUSS stayed at their
nominal values in all five seeds. The kit writes each as its nominal plus a GAUSS term of nominal 0, such as
GAUSS(0,0.025,1) for the capacitances and sw_nldd, and a relative spread of a zero nominal is 0 whatever the draw. The
n-well resistor multiplier sw_nw_rs_mult is written as 1 plus EXP(AGAUSS(0,0.12,1)), so it lies near 2 in every sample
and is 1 only without global variation. Neither device reads it. The probe's values are given in the following table,
lengths in nm, with tt (no variation) for reference.

.. list-table::
   :header-rows: 1

   * - Seed
     - sw_polycd
     - sw_activecd
     - sw_nw_rs_mult
     - sw_nldd
     - sw_func_nsd_pw_cj
     - sw_func_psd_nw_cj
   * - tt
     - 0
     - 0
     - 1
     - 1
     - 1
     - 1.0038
   * - 20261
     - 0.249
     - -6.952
     - 1.944
     - 1
     - 1
     - 1.0038
   * - 20262
     - 1.514
     - 4.907
     - 1.903
     - 1
     - 1
     - 1.0038
   * - 20263
     - -0.859
     - -4.248
     - 2.054
     - 1
     - 1
     - 1.0038
   * - 20264
     - -0.815
     - 10.388
     - 1.912
     - 1
     - 1
     - 1.0038
   * - 20265
     - 0.220
     - -4.642
     - 2.056
     - 1
     - 1
     - 1.0038

The junction capacitance ratio sw_func_psd_nw_cj is 1.0038 at tt as well, since the kit divides the nominal 7.408e-4
by 7.3802e-4. The other drawn parameters (the via and contact resistances, the field oxide and local interconnect
capacitances, the metal and MIM width offsets, sw_vth0_sky130_fd_pr__nfet_01v8_zvt and the parameters of
critical.spice) vary, and the model text of none of the three devices reads them. Under tt_mc_mismatch every probed
parameter takes its value without variation, and under tt_mc each equals its tt_mc_global value of the same seed. The
global spread of nfet_01v8 and pfet_01v8_hvt therefore comes from two line widths alone and is smaller than their
mismatch in the device-spread table (0.056 against 0.797 for nfet_01v8, 0.199 against 0.382 for pfet_01v8_hvt), so the
spread of the chain is mostly mismatch.

Samples and seeds. Sample k of a run uses seed S + k. In a deck, each sample is ``setseed S+k`` and ``mc_source``,
which re-parses the deck and draws new values, then every supply of the pass, each as alter, tran, meas and echo,
and then ``remcirc``. Every result line echoes its sample and seed, and the stage requires both to be the ones that
the deck ran at that place. A deck holds at most 25 samples, and a library's samples are cut into consecutive
batches, at least as many as the workers share among the libraries, whose sizes differ by one at most. A sample's
result does not depend on its deck or place: sample 1 of the hdll chain at 0.60 V echoes the same delays alone in a
deck and second in a deck of two (SampleIndependenceTest), and the remcirc check below runs five samples with and
without remcirc.

Chain. Per library, the nominal slew pilot and the nominal chain at each supply run first, at tt without variation,
as in section 11. Each sampled point then takes its input ramp from the nominal chain's mean 20% to 80% transition
over 0.6, each edge a window of 150 of those transitions, and its largest step from one fifth of the nominal chain's
faster transition (design review, R1). A point that misses a crossing is run again with windows four times longer,
at most twice, in a deck of that sample alone. A sample's chain delay is the larger of its rise and fall delays,
input 50% to 50th stage 50%. The cycle time of a supply is the mean plus three sample standard deviations (divisor
N - 1) of the N chain delays. tables/cycle_LIBRARY.csv holds one sample row per sample and supply (seed, rise and
fall delays, chain delay, window extensions) and, after each supply's samples, one cycle row (N, mean, sigma and
cycle time).

The chain template integrates with the trapezoidal rule. With gear at a fifth of the fastest transition, sample 0
moved by 0.12 to 0.18% from the same sample at a fiftieth, at 0.40 V in both libraries, and the step check failed.
With the trapezoidal rule it moved by 0.028 to 0.041% (step check of the CI run of 7e044ad).

Checks. Three checks stand behind the pass, each with ``tavlo check NAME runs/NAME.toml``.

.. list-table::
   :header-rows: 1

   * - Check
     - Compares
     - Bound
   * - cycle
     - The written cycle time against the mean plus three sigma recomputed, by the check's own code, from the
       sample rows of tables/cycle_LIBRARY.csv. It also requires samples 0 to N - 1 once each, seed S + k, each chain
       delay the larger of its two, and one cycle row per supply.
     - 0.1%
   * - step
     - Sample 0 of each library at the pass's first supply, at the pass's step and at a fiftieth of the nominal
       chain's faster transition, rise, fall and chain delay.
     - 0.1%
   * - remcirc
     - Samples 0 to 4 of the first library at the first supply, in one deck with remcirc and in the same deck
       without, every delay as echoed text. Both decks' largest resident memory is printed: 323 MiB with remcirc
       and 366 MiB without, hd at 0.40 V, in the CI run of 7e044ad, so each kept circuit held about 11 MiB there.
     - identical

13. Driver waveform
===================

Near threshold an edge inside a path starts slowly and ends in a long tail. A ramp of the same 20% to 80% time
drives a stage faster than the edge of a real inverter does, so tables characterised with ramps time paths short:
OpenSTA on such tables timed the nominal FO4 chain 9.7 to 15.6% short (CI run of 7e044ad). At every corner that the
kit does not ship, every input edge of the NLDM and capacitance decks is therefore the normalized output edge of the
library's inv_1 inside an FO4 chain, one shape per library, corner and edge direction.

The driver deck (templates/driver_waveform.sp) runs per library and such corner a chain of six inv_1, each driving the
next stage and three more inv_1, each of those driving four inv_1 whose outputs stay open. The sixth stage's next
stage is one more inverter loaded like a side load, so every stage sees the same load. Two transients launch a rising
and a falling edge at the chain's input. A first run, with a ramp at the slew pilot's mean slew and a window of 24 of
the pilot's wider 20% to 80% times, finds each stage's 50% crossing and the 20% to 80% times of stages 3, 4 and 5. A
run that misses a crossing is run once more with a window four times longer. The second run measures the shapes. Its
input ramp lasts three of stage 4's 20% to 80% times of the same direction, its window ends four of the widest
transitions after the last stage's 50% crossing, and its largest step is 1/400 of the fastest of the three stages'
transitions, divided once more by 1.25 so that a transition a little faster in the second run still meets 1/400. The
run checks that rule on what it measured and fails the corner otherwise.

A shape is the time at which an edge reaches each of 33 levels of its swing (0.1, 0.2, 0.5, 1, 2, 3, 5, 7.5, 10, 15
and every 5% to 90, then 92.5, 95, 97, 98, 99, 99.5, 99.8 and 99.9%), counted from its 50% point in units of its own
20% to 80% time. A level is the share of the swing completed, so a falling edge's 20% level lies at 80% of the
supply. The rising and falling edges of stage 4 give the shapes. Those of stages 3 and 5 must lie within 0.01 of a
slew of stage 4's at every level, and every shape must rise strictly, or the corner fails with an error that names
the stage and the level. The shapes go to tables/driver_LIBRARY.csv with the three stages and stage 4's 20% to 80%
time, which is the corner's FO4 slew times the derate.

The second run's slow input ramp keeps stage 3 clear of the chain's input. With a ramp at the pilot's slew, stage 1
switched so fast at hd 0.60 V that its edge reached stage 3 through two gate-drain capacitances, and stage 3's output
dipped by 0.1% of the swing 2.9 slews before stage 4's shape put its start. With a ramp of twice stage 4's time
stage 3 lay within 0.0012 slews of stage 4, and with three times within 0.0004 (probe decks of the driver deck at hd
0.60 V).

A deck's input edge for a Liberty slew S is the shape scaled so that its 20% to 80% time is S times the library's
slew derate, placed on straight lines from the first rail to the first level and from the last level to the other
rail, each continuing the slope of its neighbouring segment. Delay is measured from the edge's 50% crossing. The
shapes of the CI run of 9403f1c are given in the following table, in slews from the 50% point, with
the 20% to 80% time.

.. list-table::
   :header-rows: 1

   * - Library
     - Corner
     - Edge
     - 20% to 80%
     - 1%
     - 5%
     - 95%
     - 99%
   * - hd
     - 0.40 V
     - rise
     - 15.89 us
     - -0.672
     - -0.610
     - 1.338
     - 1.671
   * - hd
     - 0.40 V
     - fall
     - 7.316 us
     - -1.269
     - -1.001
     - 0.757
     - 1.001
   * - hd
     - 0.60 V
     - rise
     - 182.9 ns
     - -0.662
     - -0.605
     - 1.434
     - 1.741
   * - hd
     - 0.60 V
     - fall
     - 78.74 ns
     - -1.144
     - -0.929
     - 0.776
     - 0.966
   * - hdll
     - 0.40 V
     - rise
     - 4.783 us
     - -1.024
     - -0.847
     - 0.845
     - 1.566
   * - hdll
     - 0.40 V
     - fall
     - 6.205 us
     - -0.759
     - -0.662
     - 1.122
     - 2.274
   * - hdll
     - 0.60 V
     - rise
     - 91.02 ns
     - -0.804
     - -0.707
     - 0.961
     - 1.822
   * - hdll
     - 0.60 V
     - fall
     - 57.82 ns
     - -0.899
     - -0.756
     - 0.954
     - 1.405

A straight ramp of the same 20% to 80% time reaches 1% of its swing 0.82 slews before its 50% point and 99% of it
0.82 slews after. The shapes reach 99% one to 2.3 slews after their 50% point.

The Liberty file of a shaped corner holds the shapes as normalized_driver_waveform groups on the
driver_waveform_template (variable_1 input_net_transition, variable_2 normalized_voltage), named hd_fo4_rise and
hd_fo4_fall (hdll_fo4_rise and hdll_fo4_fall in hdll). Each group has one row per slew of the corner's starting slew
axis of inv_1, each row the shape scaled to that slew, from rail to rail, with its first time 0 and its normalized
voltages the shape's levels with 0 and 1 added. Every cell names them in driver_waveform_rise and driver_waveform_fall.
A corner with the kit's ramp holds the ramp group, named ramp as in the kit's hd file, with the rows 0, half and all
of each slew's ramp, and every cell names it for both edges. The hdll kit's files hold no such group, and Tavlo writes
the same template name in both libraries. Sign-off re-simulates each arc with the waveform that the cell names, and
OpenSTA and Yosys read the groups without a warning. OpenSTA does not use them in NLDM delay calculation, so the
tables carry the shape into STA.

14. Model library of a run
==========================

Parsing dominates short decks. The kit's combined library defines 48 bins of nfet_01v8 and of pfet_01v8_hvt, and
ngspice gives every instance of a device subcircuit its own copy of all of them. ``tavlo run``, and each stage command
(``tavlo nldm``, ``margins``, ``failures``, ``cycle``, and ``tavlo models`` alone), therefore first writes the run's
model library into build/NAME/models/ from the kit's files.

The drawn sizes come from every netlist that the run's decks instantiate: each library's cells, failure cells and
inv_1, cut from the kit or read from the given folder, the fixed devices of the ideal inverter's template and the
device-spread devices. A size is the width of one finger (w over nf, on which BSIM4 bins) and the length, in um, the
models' unit under the kit's scale of 1e-6. devices.spice holds each of these devices' subcircuits from the kit's
continuous device files, with only the model cards whose lmin to lmax and wmin to wmax hold one of its sizes,
boundaries kept, and the first definition where two files define a device. A size that no bin holds stops the run
with the device and the size. A device that the continuous files do not define (sky130_fd_pr__special_nfet_01v8)
comes whole from the kit's legacy files of that device, its .pm3 and mismatch .corner files. models.lib holds, per
process of the run, the kit section's parameters and parameter files with devices.spice in place of its device files.
Its legacy corner files, the continuous files of devices that no deck uses (bipolars, diodes, resistors, capacitors)
and every other device are left out. The margins solver scans the width of pfet_01v8_hvt from 0.42 um to 1000 um, so
its decks use PROCESS_scan, whose devices_scan.spice keeps every bin of that device (design review, R33). The Monte
Carlo sections of section 12 take the mc section's includes whole and in their order, with devices.spice in place of
the continuous device files. parameters/montecarlo.spice draws the global parameters and includes further legacy
files. A probe that left it out, or moved it after the devices, gave sample 0 of the hd chain at 0.40 V other draws
(a rise delay of 876.1 us against 842.9 us), so it stays where the kit puts it. Each generated file says in its first
line that tavlo generated it and from which kit file.

Decks include models.lib by a path relative to their worker folder, as they include netlists, so that a copy of the
project reuses the cache. The cache key follows the includes into the generated files, so every deck's key covers
their digests. Sign-off keeps simulating with the kit's own combined library.

The models check (``tavlo check models``) runs a fixed set of decks twice, once on the kit's combined library and once
on the run's: one NLDM point per cell of every library at its 0.40 V and 1.80 V corners, at the middle of the cell's
first written cell_rise table with a ramp input, and the chain of every library of [montecarlo] with its first sample
at the first supply, the kit's side on mc sections written from the kit's files whole. Every echoed value must be
identical as text. The planted fault "process parameters of another section" makes the run's tt sections include
the kit's parameters_fet_ss.spice, and the check then finds 30 of the sample's 59 echoed values different.


15. Failure pass and replay
===========================

``tavlo run`` runs the failure pass after the chain pass of section 12, and ``tavlo failure-pass runs/NAME.toml``
runs it alone. It covers every library of [montecarlo] that lists failure_cells, at every supply of the pass, on
samples 0 to N - 1 with the chain pass's seeds S + k. It reads tables/margins.csv and each library's
tables/cycle_LIBRARY.csv first, and turns down a supply whose cycle time or levels are missing before any deck runs.

Deck. templates/failure_pass.sp holds every failure bench of one library side by side, each as in section 11: its
own supply source, its inputs driven at VOL and VOH and four inv_1 loads on the shared supply vpwr, with its nodes,
sources and instances named after its cell. Each sample is ``setseed S+k`` and ``mc_source``, then every supply of
the pass, then ``remcirc``. At each supply one transient runs all benches together, its window the longest
sequence's phases plus one ramp, and each bench's output and inputs are sampled at the end of each of its phases.
Every phase lasts the cycle time of that library and supply, the mean plus three sigma of the chain pass. Each input
ramp lasts the nominal chain's mean 20% to 80% transition over 0.6, and the largest step is one fifth of its faster
transition, as in the chain pass. Decks hold at most 25 samples and are cut as in section 12. Every echo line names
its sample and seed, and the stage requires both to be the ones that the deck ran at that place.

Verdicts. A scored phase's margin is its level less VOH for a high output and VOL less its level for a low one. A
high passes at a margin of zero or more and a low above zero. A sample fails a check when any phase of the check
fails, and the first failing phase in sequence order is recorded, whatever the order in which the levels were read.
The pass writes tables/failures_LIBRARY.csv (cell, check, corner, supply, samples, failures, rate, resolution and
seeds), failures/samples_LIBRARY.csv (each sample's verdict, first failing phase and least margin per cell, check and
supply) and failures/phases_LIBRARY.csv (each sample's level, margin and verdict per scored phase). A rate of N
samples resolves 1/N, so the report prints no failure as "< 1/N" and never as 0. Where a rate falls to zero between
neighbouring supplies, the report marks the lower supply with "drops to zero".

Replay. ``tavlo replay runs/NAME.toml`` (or ``tavlo check replay``) writes one deck per library and sample for
samples 0 to R - 1, R the replay count of [montecarlo]. Each deck is the looped deck's netlist with that one sample's
``setseed S+k`` and ``mc_source``, and each runs in a fresh ngspice process. The replay writes its raw levels and
the verdicts that the pass's judge gives them into build/NAME/replay/. The replay check then compares every replayed
verdict with the looped one, sample by sample, and fails on any difference, on a replayed verdict or phase that the
looped files lack, and on a garbled, repeated or missing row. Its recount (design review, R19) computes every
replayed phase's margin again with code of its own, from the replay's raw level and VOL and VOH read from
tables/margins.csv, and requires the looped margin within 1 mV of it, each looped phase verdict to equal its
recounted margin's sign, and each looped check verdict to pass exactly when all its recounted phases pass. A judge
with VOH and VOL exchanged moves the margin of every phase by VOH - VOL, and one that drops failures passes a phase
whose recounted margin is negative, so both fail the recount where no sample fails (ReplayCheckTest). CI replays
samples 0 to 9 of the 50 of each library and states that coverage. The named run runs/montecarlo.toml replays all of
its 200 samples, so that each of its failure counts is reproduced exactly (R22).

Draws across passes (R8). Both the chain deck and the failure deck end with the same probe device, an nfet_01v8 of
W 0.65 um and L 0.15 um with gate and drain at vpwr, as their last instance, so that every other device draws first
and the passes' results do not move. A Monte Carlo point echoes its on-current, the chain pass writes it to
tables/cycle_LIBRARY.csv and the failure pass compares the two per sample and supply in
failures/probe_LIBRARY.csv. In the sample run of the CI run of 0e9e8fc at 0.40 V, none of the 50 samples of
either library drew the same probe current in both passes: the failure pass's current over the chain pass's ranged
from 0.028 to 7.38 in hd (median 1.12) and from 0.078 to 5.55 in hdll (median 0.86). ngspice draws each instance's values in turn as it expands the
circuit, so a device's draws depend on every instance before it, and the two passes hold different circuits. The
device spread's twins (section 12) show further that the kit's global parameters are drawn again for each device.
Sample k of the failure pass therefore shares its seed with sample k of the chain pass and no device value. The two
passes need no more than that: the cycle time is a statistic of the chain pass, which the failure pass takes as its
phase time.

Cost. In the same run the failure pass took 2.49 s of wall time per sample over the benches of a library, four
decks of 25 samples on two workers, and the replay 2.25 s per deck of one sample, each a fresh ngspice process, so
a looped sample cost 1.11 times a replayed one. Every bench passed every check in all 50 samples of both libraries
at 0.40 V (each rate < 1/50), the least margin being 14.24 mV (hd nand2_1, output high, sample 28), and the replay
check reproduced all 200 verdicts of samples 0 to 9 of hd and hdll with no margin difference above 0.0001 mV.
Adding the probe device moved the sampled hd chain delays by at most 0.0017% and the nominal hd chain delay at 0.60 V
by 0.036% against the CI run of 9403f1c. The probe draws after every chain device, so these changes are numerical.

16. Energy per operation
========================

The failure pass of section 15 also measures the energy per operation of every failure cell on every sample, inside
the sample's one parse. Each bench's cell has its own supply source, so the charge that this source delivers is the
cell's own and holds neither its inputs, which ideal sources drive at VOL and VOH, nor its four loads' own supply.

Operations. A combinational bench ends its Gray sequence (section 11) with unscored phases. When the last vector's
side inputs do not yet make the first input sensitive, a setup phase sets them to the lowest side vector at which the
first input changes the output, the first input unchanged. Two energy phases then toggle the first input and toggle
it back, so that the output makes one rise and one fall. These two phases are one operation, over two cycle times.
nand2_1 takes a setup phase to B=1, and inv_1, which has no side input, takes none. A latch's four scored phases
(write high, hold high, write low and hold low) are its energy phases and four operations. They follow the
unscored write 0 and disable phases (R15), so the enable's own edges are counted (R14). A function whose first input
never changes the output is turned down.

Measures. At the end of each energy phase the deck echoes the integral of the source's current over the phase and
the source's current at the phase's end. The energy per operation is minus the supply times the summed charge over
the number of operations. The leakage part is the supply times each energy phase's end current (static by then,
since a phase lasts a cycle time) times the phase time, summed and divided by the operations, and the dynamic part
is the rest. tables/energy_LIBRARY.csv gives per cell and supply the mean over the samples of the energy with its
standard error (the sample sigma with N - 1 over the square root of N), the means of the dynamic and leakage parts,
the sample count, the operations, the seeds and the cell's minimum-energy supply. failures/energy_LIBRARY.csv holds
every sample's values. A missing or unparsed charge or current fails the pass.

Minimum-energy supply. Per cell and library it is the grid supply of least mean energy, refined by the vertex of the
parabola through it and its two neighbours. A least energy at the lowest or the highest supply of the grid is only a
bound and is written "at or below 0.400 V" or "at or above 0.625 V", and a grid of one supply, as in CI, has none
("one supply only"). The supplies are sorted before the search, so their order in the run configuration does not
matter. scripts/energy_supply.py draws the mean energy per operation against supply per cell and library from
tables/energy_*.csv, and ``make checks`` draws it for the sample into build/sample/plots/energy_supply.png.

17. Internal power and leakage
==============================

Internal power. Every NLDM point (section 4) also echoes the integral of the current of vvpwr over its whole window,
the current before the input edge starts, the current at the window's end, the integral over the window's last tenth,
and the input's 50% crossing. The internal energy of a point is the supply's energy over the window, less the leakage
over it (the start current until the input's 50% crossing and the end current after it, each times the supply), less
C VDD squared on a rising output, C being the point's load capacitor (R17). The window must end with the supply
current static again: the energy over its last tenth, less the end current's leakage over that tenth, must lie below
the larger of 0.1% of the internal energy and 1e-19 J. A point that misses this takes the retry of section 4 with a
window four times longer, and is a failed point after that. Each arc's rise_power and fall_power are tables on its
final delay grid, each entry the mean over the arc's sensitising side states, while the timing tables keep the
slowest state (section 6). The largest and least state energies go to the report per cell, arc and corner.

Tail runs. In nand2_1 the node between the two nfets charges through an nfet in subthreshold once the output has
switched, and the supply current then falls as 1/t for ten thousand windows and more: at 1.80 V, A rising with B low
and 0.5 fF on the output, the charge that the supply took back over 20 ns, 2 us, 200 us and 2 ms, less the leakage
read at 2 ms, was 1.752, 1.705, 1.661 and 1.666 fC (probe decks on the sample's model library and netlist). Such a
current passes the static test above, since its last tenth draws only 0.5% more than the end current, but it adds V k
of energy per e-fold of window length, k being the current times the time. Each point therefore also reads the
current at three quarters of its window, and k = (late - end current) / (1 / late - 1 / end time). Where V k exceeds
the larger of 0.5% of the internal energy and 2e-19 J, the point's timing stands, and its energy takes tail runs: the
same point over 16, 256 and up to 16^6 times the window, each in 1000 steps, whose charge from the first window's end
onwards is added to the first window's, with the leakage after the input's 50% point taken at the tail run's end. The
first window's fine step has resolved the edge, and a tail run adds only the slow rest. A point still falling after
six tail runs leaves its arc without power, and the run reports it. The energy check's direct runs follow a falling
current the same way from their own longer windows.

Own judgement. The timing grid of section 5 simulates the centre of every cell of every table, and each centre's
energy is compared with the bilinear interpolation of the power tables there, and each slew interval's centre of an
input pin's table likewise. Where one misses by more than half the energy check's bound (1.5% or 0.01 fJ, whichever
is larger), the internal_power group of that related pin or input pin is left out of the written library, the run
reports it with the centre that missed in tables/power_left_out_LIBRARY.csv, which the energy check reads, and
signoff/pending lists it by name. The grid itself is refined for timing only: in a probe run of the sample that
refined it for energy as well, with at most six points added per axis, 10 groups were still left out against 12
without it, and the NLDM stage took 340 s against 111 s on six workers, both runs starting from the same cache.

Input pins. For an input pin that has a state of the other inputs in which toggling it leaves the output unchanged,
the run measures rise_power and fall_power over the corner's starting slew axis of its arc: the energy from vvpwr
less leakage, the output held on the kit's least load, the mean over those held states. inv_1 A and buf_1 A have no
such state. Each held point starts from the operating point of its state, so a node that floats in that state, as
between the nfets of nand2_1, starts at its leakage level and not where a toggling sequence leaves it. These
energies disagreed with sign-off's toggling runs by up to 2.5 times and in sign at 1.80 V (nand2_1 B) and with the
energy check's longer windows by 7% at 0.60 V (hdll nand2_1 B), so the report gives them and the written library
leaves them out, each listed in tables/power_left_out_LIBRARY.csv, and signoff/pending carries the open item.

Leakage. One deck per cell and corner (templates/leakage.sp) runs an operating point per input vector, every vector
once, and gives the static current of vvpwr. Each vector's leakage_power is that current times the supply, with its
``when`` written as the kit writes it (for example !A&B), and cell_leakage_power is their mean. A current that is
missing or not positive leaves the cell's leakage out at that corner, and the run reports it.

Units and groups. Energies are written in the kit's voltage unit times its capacitive load unit (1 V times 1 pF,
pJ) and leakage in its leakage_power_unit (1nW). The header carries the kit's power_lut_template groups, the output
pin one internal_power group per related pin and each qualifying input pin one group, as in the kit's Liberty.
