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
related pin.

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

Every deck's text sets ``.option gmin=1e-15 method=gear chgtol=1e-18``. The default gmin adds about 0.4 pA to an
inv_1 that leaks tens of femtoamperes at 0.40 V, and the default chgtol is larger than the charge on a femtofarad
node at 0.40 V. The models come from the combined model library of the kit, in the corner's process section.

Each point of a session alters the supply, the input PWL sources and the load, runs one transient, measures, echoes
one result line and ends with ``destroy all``, so that a measurement that fails cannot leave the previous point's
value behind. ``alterparam`` is never used. The runner starts ``ngspice -b`` with its standard output line-buffered
through ``stdbuf -oL``, one process per worker, in a folder of its own whose .spiceinit holds only
``set num_threads=1``, ``set ngbehavior=hsa`` and ``set ng_nomodcheck``. The last hides model-check warnings.

4. Measurements
===============

Delay runs from the input's 50% crossing to the output's 50% crossing. Transition runs between the 20% and 80%
crossings of the output, divided by the slew derate. Both sets of thresholds and the derate are read from the kit's
header. The input is a straight ramp whose full swing lasts the slew times the derate over the share of the swing
between the slew thresholds, which is slew / 0.6 for the kit's 20% and 80%.

The window of a point is placed from the kit's 1.80 V table of the same arc, read at the slew divided by the corner's
slew scale and multiplied by that scale. The transient ends three delays and transitions after the input ramp, and
its largest step is one fiftieth of the expected transition. A point whose measurement fails is run once more with a
window four times longer, and is a failed point after that. A failed point is never given a value. The kit's tables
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

Input pin capacitance is the charge delivered by the input's source over the whole transient, divided by the swing,
at the middle slew and load of the pin's starting grid, with the first sensitising side state of the pin's first arc.
The rising and falling input give rise_capacitance and fall_capacitance.

8. Cache
========

Results are cached in build/cache/KEY.txt. The key is a SHA-256 over the deck text, the workers' .spiceinit text, the
ngspice version text and the contents of every file the deck includes, followed through nested includes and model
library sections. Decks name their netlists relative to the worker folders, so a copy of the project in another
folder reuses the cache. Only runs that exit with status 0 are stored.

9. The project's own checks
===========================

Two checks judge the written models as designs use them. Each runs on what a run wrote, with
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
is a straight ramp built from the library's own thresholds and derate, as in section 4. The error of a row is
|STA / ngspice - 1| for one library, corner and input edge, and the check passes when the worst row is within the
specification's 10%.

Two second calculations stand behind the checks. OpenSTA's delay of a one-stage inverter path equals the table
value of a hand-written Liberty file at a grid point within 0.1%, and the path deck's delay of one hd inv_1 at
1.80 V equals that of an independently written ngspice deck within 1%, its rise and fall being 72% apart
(PathToolTest).
