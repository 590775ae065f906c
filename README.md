# Tavlo

Tavlo re-characterises sky130_fd_sc_hd standard cells, and their sky130_fd_sc_hdll twins, at near-threshold supplies
of 0.400 to 0.625 V that the kit's Liberty files do not cover. Every table comes from Tavlo's own ngspice runs of the
kit's transistor netlists on the kit's device models. The 1.80 V corner is characterised too, so that the tables can be
compared with the kit's own.

This release characterises sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1, and their sky130_fd_sc_hdll twins, at
tt_025C_1v80, tt_025C_0v60 and tt_025C_0v40, and the hd pair once more from Magic-extracted netlists at tt_025C_1v80.
It writes NLDM delay and transition tables of every arc, with every sensitising side state simulated and the slowest
one written, and input pin capacitance. At 1.80 V, which the kit ships, every input edge is the kit's straight ramp.
At the near-threshold corners it is the library's own FO4 driver shape, the edge of its inv_1 inside an FO4 chain,
which the Liberty names as its normalized driver waveform, and pin capacitance is the charge that the pin draws until
it crosses 50% of its swing, over half the swing. Four checks of its own judge the written models as designs use
them: Yosys maps a small design onto every written Liberty file, OpenSTA times a path of sixteen stages and a
50-stage FO4 chain against ngspice, and a second method measures every pin capacitance again.

It also solves the ideal inverter of the failure criteria at every supply of the grid at 25 C and 125 C, and runs the
failure benches without variation: inv_1, nand2_1 and dlxtn_1 of both libraries and the hd dlxtp_1, with inputs at
the ideal inverter's VOL and VOH, each phase lasting the nominal delay of the library's 50-stage fanout-of-four chain
until the failure pass of build order step 3 runs at the Monte Carlo cycle time. Two checks of its own judge these: the margins check
against a closed-form subthreshold inverter, and the levels check of the benches' input levels.

Build order step 3 has begun with the Monte Carlo chain pass. It writes its own model sections with the kit's
mismatch and global switches both on. ngspice draws the global parameters afresh for each device, so no sample holds
one process shift, and the cycle times and failure rates do not yet cover global process variation (variation/global
in signoff/pending). The pass runs the 50-stage fanout-of-four chain of each library on every sample with fixed seeds,
and writes the cycle time, the mean plus three sigma of the chain delay, per supply. CI runs 50 samples
per library at 0.40 V, and runs/montecarlo.toml runs 200 at every supply of the grid. Three checks of its own stand
behind it: the cycle time recomputed from the samples, the integration step and remcirc. The failure pass then runs
every failure bench on every sample at the cycle time, with failure rates printed with their resolution, a
deck-per-sample replay that must reproduce every verdict, and the energy per operation of every failure cell with its
minimum-energy supply over the grid (build order step 4).

Each written Liberty file also carries internal power on every output pin per related pin, leakage_power for every
input state and cell_leakage_power. A power group whose own cell-centre test misses is left out and listed in
tables/power_left_out_LIBRARY.csv, and input-pin power is measured and reported but not yet written. The energy check judges the internal
power against direct runs at unseen points, and the power check recomputes leakage, internal power and the energy per
operation by second calculations. The parts of the specification that are not built yet, or not met, are listed one
row each in signoff/pending.

## 1. Fresh machine

Two commands are needed on a fresh machine, from the repository root. The first characterises the CI sample
(runs/sample.toml) into build/sample/. The second builds and runs the unit tests, characterises the sample afresh and
runs sign-off on it.

    make sample
    make test

`make sample` first runs `signoff extract` on signoff/sample_hd_extracted.toml, which writes the Magic-extracted hd
netlists into build/extracted/. `make test` runs the unit tests, the project's mapping, paths, margins, levels,
chain, capacitance, energy, models, power, step, remcirc, cycle and replay checks on the sample, and `signoff run` on signoff/sample_hd.toml, sample_hdll.toml and sample_hd_extracted.toml. .ci/run installs the
Debian packages that the build uses, calls `make test` and prints signoff/pending at its end.

## 2. Tools

The project needs the following tools of the machine, besides the Debian packages that .ci/run installs (cmake, g++,
ccache, libcli11-dev, libtomlplusplus-dev, libfmt-dev, libgtest-dev, libeigen3-dev, zlib1g-dev, libssl-dev and
python3-matplotlib).

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | the paths and chain checks and the Liberty writer's tests |
| Yosys | the mapping check and the Liberty writer's tests |
| `signoff` | sign-off of the written Liberty files, and the Magic-extracted hd netlists (`signoff extract`) |
| sky130A and sky130_fd_sc_hdll under $PDK_ROOT | netlists, device models, the kit's header and grids |

`signoff` is the project's sign-off. It is configured in signoff/NAME.toml, and CI runs `signoff run` whole on each
sample configuration. Only a last line of SIGNOFF PASS is signed off. The error histograms are drawn by Debian's
python3, where python3-matplotlib installs.

## 3. Cells

The specification names six pairs of cells that exist in both libraries. The kit's sky130_fd_sc_hdll has no
dlxtp_1, so the latch pair is dlxtn_1, which both libraries have, and the hd dlxtp_1 is characterised on its own.

## 4. Layout

The repository is laid out by stage, as the following table shows. The folders of src/ form layers, lowest first:
common; run, netlist and liberty; kit; deck; measure and margins; variation; check; flow; tavlo. A file includes
headers of its own layer and the layers below it only, which the unit test IncludeLayers.SourceTreeFollowsTheOrder
checks on every build.

| Path | Holds |
|---|---|
| src/common, src/run, src/netlist, src/liberty, src/kit, src/deck, src/measure, src/margins, src/variation, src/check | the C++17 library, one folder per stage |
| src/flow | the run's stages and what they share: configuration, kit handle, model library, report, written libraries |
| src/tavlo | the `tavlo` command line and the check runners |
| templates/ | SPICE deck templates |
| designs/, sta/, synth/ | small Verilog designs, OpenSTA Tcl and Yosys scripts of the checks |
| scripts/ | thin matplotlib plots and report summaries of CSV and JSON files |
| runs/ | run configurations |
| signoff/ | sign-off configurations, the locked limits copies, and pending |
| tests/unit, tests/cases, tests/fixtures, tests/faults | unit tests, own inputs, outside files, planted faults |
| doc/ | method and design review |
| reports/ | short reports of named runs |

## 5. Commands

`tavlo run runs/NAME.toml [--workers N]` characterises every library of a run configuration into build/NAME/. It
first writes the run's model library into models/: the kit's combined library with only the model bins that the
run's devices use, which every deck of the run then loads (`tavlo models runs/NAME.toml` writes it alone). It then
writes lib/LABEL/CORNER.lib (NLDM timing, pin capacitance, internal_power on output pins, and leakage_power per
input state with cell_leakage_power), tables/power_left_out_LABEL.csv, tables/driver_LABEL.csv (the FO4 driver shapes of the near-threshold corners),
tables/capacitance_LABEL.csv (every pin's capacitance to its 50% point and over its full swing), the cut netlists,
one work folder per ngspice worker, and report.md. `tavlo nldm runs/NAME.toml [--library LABEL]` runs that part
alone, for every library or for one. A library's label is its
name unless the configuration gives one, as the extracted hd library does. Results are cached in build/cache by a
SHA-256 over each deck's text, the workers' .spiceinit, the ngspice version and every file the deck includes, so an
unchanged rerun simulates nothing.

When the configuration has [margins], `tavlo run` also solves the ideal inverter into build/NAME/tables/margins.csv,
and with [failures] it runs the nominal chain and the failure benches into tables/chain_LIBRARY.csv,
tables/failures_nominal_LIBRARY.csv and failures/levels_LIBRARY.csv. `tavlo margins runs/NAME.toml` and
`tavlo failures runs/NAME.toml` run one of these stages alone, the second reading the first's table.

With [montecarlo] (base seed, samples, temperature, supplies, libraries and the replayed sample count), `tavlo run`
also writes the variation sections of the run's model library and runs the chain pass into tables/cycle_LIBRARY.csv
and tables/device_spread.csv, after the margins and before the failure benches. It then runs the failure pass, every
failure cell's bench on every sample with each phase one cycle time, into tables/failures_LIBRARY.csv (failures, rate
and resolution per cell, check and supply), failures/samples_LIBRARY.csv and failures/phases_LIBRARY.csv (each
sample's verdicts and judged phases), failures/probe_LIBRARY.csv, and the energy per operation of every failure cell
into tables/energy_LIBRARY.csv (mean, standard error, dynamic and leakage parts per cell and supply, and the
minimum-energy supply) with each sample's values in failures/energy_LIBRARY.csv. `tavlo cycle runs/NAME.toml` and
`tavlo failure-pass runs/NAME.toml` run one pass alone. `tavlo replay runs/NAME.toml` runs the first replayed samples
again, one deck and one ngspice process each, into build/NAME/replay/, and then runs the replay check.

`tavlo check mapping`, `paths`, `chain`, `capacitance`, `energy`, `models`, `power`, `margins`, `levels`, `step`,
`remcirc`, `cycle` and `replay`, each
followed by runs/NAME.toml, run the project's own checks on what the run wrote. Each writes its compared points to
build/NAME/checks/CHECK.csv and exits non-zero when it fails or cannot run. `scripts/error_histogram.py CSV --out PNG` draws a histogram of a check's errors, and
`scripts/energy_supply.py build/NAME --out PNG` the energy per operation against supply of every failure cell.
