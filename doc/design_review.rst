=============
Design review
=============

1. Findings
===========

The findings below came from working concrete cases through the plan before any design work. A second reading of
the plan against the specification added three cases (R15 to R17), which short probes confirmed where a probe could
show them, and a reading of the work items of build order steps 3 to 6 added five more (R18 to R22). R23 came from
the first run of the mapping check, R24 and R25 from the first runs of the margins and failure stages, and R26 to
R28 from the first runs of the Monte Carlo chain pass and its checks. A third review read the changed plan for the
driver waveform, receiver capacitance and the run's model library, and ran short ngspice checks (R29 to R33). R34
came from a reading of the documents against the method's section on variation. Each
finding is listed in the following table with its failing case, severity,
fix and the test or run that covers it. A row whose part is not built yet names the build step of the statement of work that builds it,
and stands on signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 50-stage inv_1 FO4 chain at 0.40 V: a step of one fiftieth of the 5.7 us transition takes 23 s a window,
       against 5.5 s at 1 us, for delays 0.03% apart.
     - high
     - Chain and failure benches step at one fifth of the fastest transition. CI runs Monte Carlo at 0.40 V only.
       The chain integrates with the trapezoidal rule, since gear at that step missed 0.1% (method, section 12).
     - The step check: sample 0 of each library at 0.40 V at both steps within 0.1%, in every CI run.
   * - R2
     - Model load and re-parse were timed on a small deck. The chain deck takes 6.5 to 11 s to load and 1.6 to 2.3 s
       per mc_source.
     - high
     - Budgets use the chain deck's figures. CI replays 10 samples per library.
     - The CI time under taskset -c 0,1 in each issue's closing note, and the chain pass's wall time per sample
       in each run's report.
   * - R3
     - A deck looping 25 chain samples keeps every circuit, about 113 MB each.
     - high
     - Every sample ends with remcirc. A deck holds at most 25 samples.
     - The remcirc check: 5 samples with and without remcirc echo the same delays, with both decks' memory. The
       largest memory of a 25-sample chain deck is in each run's report.
   * - R4
     - The nand2_1 fault patch is copied with a build tree whose CMake cache names the original folder, so make
       compiles nothing and the fault goes uncaught.
     - high
     - tests/faults/rebuild.sh configures a fresh tree inside the copy, builds only tavlo with ccache and
       CCACHE_BASEDIR, and characterises the sample again.
     - The faults check of signoff run signoff/sample_hd.toml in CI.
   * - R5
     - inv_1 at 0.40 V on the kit's seven scaled slews: bilinear interpolation missed the direct run by up to 8% at
       cell centres.
     - medium
     - Every table's cell centres are simulated. A centre that misses by over half the bound adds the midpoint of
       the axis that bends, up to six points per axis. Below 0.50 V the slew axis starts from ten points.
     - The GridPlanner tests (just over and just under half the bound, the six-point cap, worst interval first,
       ten points below 0.50 V) and the arcs check of signoff/sample_hd.toml at tt_025C_0v40.
   * - R6
     - inv_1 at 0.40 V: the default gmin of 1e-12 S adds about 0.4 pA to 0.03 pA of leakage, and at -40 C pulls
       an output high down to 0.24 V.
     - high
     - Every deck text sets .option gmin=1e-15, and the locked limits set it for sign-off. .spiceinit holds no
       option that changes a result, and the cache hash covers it.
     - GminLeakage.Inv1At400mVMovesLessThanFivePercent (inv_1 at 0.40 V, both input states, 1e-15 against 1e-18).
       The -40 C output level is not built yet (step 2, failure checker).
   * - R7
     - A meas that never crosses echoes an empty value, prints an error and still exits 0.
     - medium
     - An empty value or a measure-failure line fails the point. Any other error line fails the deck. A failed
       point gets one retry with a window four times longer and no value after that.
     - The ResultParserTest cases on captured ngspice 45 output. Retried and failed points are counted in
       report.md.
   * - R8
     - Each failure phase lasts one cycle time, a statistic of all samples, which no single sample has.
     - medium
     - Two passes: the chain over all samples, then failures and energy with the same seeds.
     - The chain pass and its cycle check (tables/cycle_LIBRARY.csv), the failure pass at the cycle time
       (tables/failures_LIBRARY.csv) and the replay check. The draw match is measured by a probe device at the end
       of both decks (failures/probe_LIBRARY.csv, method section 15): its currents differ between the passes.
   * - R9
     - dlxtn_1 hold at 1.80 V is negative, so a bracket from zero returns zero. The ideal inverter's VM is not
       monotonic in pfet width at 0.40 V and 125 C.
     - medium
     - Every bisection evaluates both ends and fails the point unless they straddle the criterion. Constraint
       brackets allow negative offsets. The width solver scans before it bisects.
     - Margins: Bisection.RootOutsideTheBracketFails and WidthScan.NoBracketFailsWithTheRangeSeen (MarginSolverTest);
       the sample run solves 125 C at 0.425 um, the narrowest of the scan's brackets. Constraints: not built yet
       (step 5).
   * - R10
     - pfet_01v8_hvt at 0.40 V gives 171 pA at 0.64 um and 126 pA at 0.96 um, so a widened latch pfet is weaker.
     - medium
     - Each variant's pMOS on-current is tabulated per supply and temperature, and bin crossings are flagged.
     - Not built yet (next release, width variants).
   * - R11
     - a21oi_1 B1 rising at 0.40 V: 46.5 us with A1A2 = 00, 60.5 us with 01, 63.4 us with 10. A table at 00 is 27%
       short of the slowest state that sign-off requires.
     - high
     - Every sensitising side state is simulated. A group without when holds, at each point, the slowest state's
       delay and that state's transition.
     - ArcFinder.A21oiSideStates (three states for a21oi_1 B1), SlowestState.PickedInEitherOrder and the arcs
       check of signoff/sample_hd.toml. The a21oi_1 cell itself is not built yet (step 5).
   * - R12
     - dlxtp_1 at 0.40 V: with GATE and D switching together, 2 of 30 mismatch samples lost Q in the hold phase.
     - high
     - A hold phase closes the enable at its start and changes D half a phase later.
     - FailureBench.HoldPhaseMovesDataHalfAPhaseAfterTheEnable and PhaseSequence.LatchWritesZeroFirstAndHoldsChangeDataLater
       (FailureBenchTest), and the latch benches of the sample run.
   * - R13
     - ECSM playback of inv_1 at 0.40 V judged at the receivers' output missed the output slew by 19%.
     - high
     - Playback is judged on the driven net, with waveform points from 1% to 99% of the swing. A miss is listed
       by arc with its error.
     - Not built yet (step 6, ECSM): the ecsm check.
   * - R14
     - dlxtp_1 at 0.45 V: a D rise and fall cost 2.63 fJ and toggling GATE adds 1.26 fJ, which per-pin energy
       leaves out.
     - medium
     - Latch energy is taken over the write and hold sequence of the failure bench, divided by its operations.
     - PhaseSequence.LatchCountsItsFourScoredPhases (FailureBenchTest): the four scored phases, with the
       enable's own edges, are the energy phases of four operations. The energy table of the sample run holds
       hd dlxtp_1 and dlxtn_1 and hdll dlxtn_1 at 0.40 V.
   * - R15
     - dlxtp_1 starts its sequence with GATE=1 and D=1, so the operating point already holds Q high (0.39999 V at
       0.40 V in a probe), write high writes nothing, and no phase ever overwrites a stored 0. The energy
       sequence then holds no Q rise. inv_1 with vectors 0, 1 never makes its output rise.
     - high
     - Unscored phases write 0, disable and set D=1 before the scored latch phases, and the energy integral starts
       after them. A combinational sequence returns to its first vector and scores it there.
     - Failure checker: PhaseSequence.InverterReturnsToItsFirstVectorAndScoresIt and
       PhaseSequence.LatchWritesZeroFirstAndHoldsChangeDataLater (FailureBenchTest). Energy: the energy phases
       follow the unscored ones (PhaseSequence tests in FailureBenchTest), and a combinational cell's two energy
       phases make one output rise and one fall.
   * - R16
     - dlxtp_1 setup: an offset near the critical value leaves the loop near balance, Q settles ever later, and a
       bisection that only asks for Q at 90% within the window converges there. Sign-off compares constraints
       only roughly. Not simulated here.
     - high
     - An offset is accepted only while the D to Q delay stays within 5% of its open-latch value. A project
       check simulates setup, hold and pulse width again against stated bounds.
     - Not built yet (step 5, constraints).
   * - R17
     - inv_1 rising into 20 fF at 0.625 V: a window that ends at 99% of the swing gives 0.377 fJ of internal
       energy against 0.457 fJ over a 30 us window with leakage removed (probe), 0.081 fJ low against a
       0.02 fJ bound. The energy check's direct runs share the window, so the error cancels.
     - high
     - The window ends after the input ramp and once the supply current has returned to its static value. The
       energy check's direct runs take their own, much longer window.
     - PointEnergy tests (the static test just inside and past its bound, the 1/t tail test likewise, a tail run
       joined to its window) and the energy check in CI (``tavlo check energy``), whose direct runs start at four
       times the characteriser's retry window with a quarter of its step. A stack node of nand2_1 that charges in
       subthreshold keeps the supply current falling as 1/t for 10^4 windows and more, so both the tables and the
       direct runs follow a falling current with tail runs until it is steady (method section 17).
   * - R18
     - hdll dlxtn_1 hold at 1.80 V is about -0.109 ns, so moving it 5% up puts D on the unsafe side, and near zero
       5% is below the bisection's resolution.
     - high
     - The check moves D to the safe side by the larger of 5% of the magnitude and twice the final bracket,
       earlier for setup and later for hold, whatever the sign.
     - Not built yet (step 5, constraints): the constraint check with negative and near-zero values.
   * - R19
     - inv_1 at 0.40 V fails in none of 50 samples, so recounting only failing samples cannot see a judge with
       VOH and VOL exchanged.
     - high
     - The looped run writes each sample's level and judged margin per phase, and the replay recomputes every
       margin from raw levels within 1 mV.
     - The replay check's recount (ReplayCheck), with ReplayCheckTest: a margin 1.1 mV off fails and 0.9 mV off
       passes in a passing and a failing sample with the rows in both orders, a phase verdict against its
       margin's sign fails both ways, and a judge with VOH and VOL exchanged fails where no sample fails. CI
       recounts every phase of samples 0 to 9 of each library.
   * - R20
     - A chain's total energy is the same with rise and fall power exchanged.
     - high
     - Odd and even stages take their own supplies, each compared with its own stages' sum.
     - The power check's internal-power part (``tavlo check power``, PowerCheckTest): a 10-stage inv_1 chain at
       0.60 V, each source within 5% of its stages' written sum, and the written tables with rise_power and
       fall_power exchanged miss on every source (rising sources about -25%, falling ones change sign).
   * - R21
     - At 0.625 V the leakage over an operation is 0.03% of its energy, so a hand calculation there cannot see
       a factor of 2 in leakage, and CI writes no 0.625 V corner.
     - medium
     - The hand calculation runs at 0.40 V over two cycle times, and the leakage part is checked on its own.
     - The power check's energy-per-operation part: inv_1 at 0.40 V of both libraries within 5% of the hand
       calculation, and the leakage part against the nominal bench's static current within -5% to +80%, a
       bound from 300 Monte Carlo samples whose mean over nominal was 1.34 (hd) and 1.19 (hdll), so that a
       factor of 2 either way fails.
   * - R22
     - CI loops 50 samples per library and replays 10, so a check that fails on a missing sample always fails.
     - medium
     - CI compares the replayed samples verdict by verdict and states the coverage. The named run replays all.
     - The replay check in CI (10 of 50 samples per library, coverage printed and in checks/replay.csv) and in
       the named run runs/montecarlo.toml (all 200), with ReplayCheckTest (a differing verdict, a replayed sample
       missing from the looped results and a garbled file each fail).
   * - R23
     - The mapping check on the sample's inv_1 and nand2_1: Yosys's abc refused the library ("Library with only
       2 cell classes cannot be used"). A probe on inv_1, inv_8, nand2_1, a21oi_1 and mux2i_1 of the kit's 1.80 V
       Liberty, the whole combinational set of the specification, ended abc's &nf mapper on signal 11 after
       "genlib library reader cannot detect the buffer gate", and abc's map command ran with that warning.
     - high
     - buf_1 of each library is characterised with the other cells, in the sample and in every written library,
       so that abc has a buffer and three cell classes. It is signed off like every other cell.
     - The mapping check in CI on every written Liberty file of the sample.
   * - R24
     - The width scan of the ideal inverter at -40 C: VM rises with the pfet_01v8_hvt width up to about 1000 um and
       then stops moving, 8.5 mV short of VDD / 2 at 0.40 V and 4.1 mV short at 0.625 V, so no width balances it.
     - medium
     - The solver fails those corners with the range of VM that it saw, as R9 asks. -40 C has no margins, and
       margins/tt_n40C stands on signoff/pending with the figures.
     - The nominal run (reports/nominal.md), which asks for -40 C and lists every supply there as unsolved.
   * - R25
     - The first hdll dlxtn_1 bench stopped in ngspice with "could not find a valid modelname": the hdll CDL draws
       the latch's two 0.36 um nfets as nfet_01v8, whose bins start at 0.42 um, where the hd SPICE names the same
       devices sky130_fd_pr__special_nfet_01v8.
     - high
     - The CDL conversion writes an nfet_01v8 narrower than 0.42 um as sky130_fd_pr__special_nfet_01v8. Sign-off's
       own conversion keeps nfet_01v8, which matters once hdll dlxtn_1 is signed off (step 5).
     - CdlCard.NfetNarrowerThanItsBinsTakesTheSpecialModel (CdlCardTest), and the hdll dlxtn_1 bench of the sample
       run.
   * - R26
     - With gear integration at the R1 step, sample 0 of the 0.40 V chain moved by 0.12 to 0.18% from the same
       sample at a fiftieth of the transition, in both libraries, and the step check failed.
     - high
     - The chain template integrates with the trapezoidal rule, which moved it by 0.028 to 0.041% at the same step.
     - The step check of every CI run.
   * - R27
     - ngspice 45 ignores ``setseed 0`` with a warning that failed no deck, so a sample with seed 0 ran on whatever
       seed the simulator held.
     - medium
     - Seeds start at 1 in the run configuration and the sample plan, and the result parser fails a deck on any
       warning of an ignored command or a redefinition.
     - RunConfig.MonteCarloSeedZeroThrows, SamplePlan.SeedZeroThrows and the ResultParserTest warning cases.
   * - R28
     - OpenSTA on the written inv_1 tables timed the nominal 50-stage chain 9.7 to 15.6% faster than ngspice at
       0.40 and 0.60 V. In a probe deck, one hd stage fed by the chain's own rising waveform was 23% slower than
       with a ramp of the same 20% to 80% slew, which tables characterised with ramps cannot hold.
     - high
     - At the corners that the kit does not ship, every input edge of the NLDM and capacitance decks is the
       library's FO4 driver shape, named in the Liberty as its normalized driver waveform, and pin capacitance is
       the charge to the pin's 50% point over half the swing (method, sections 5 and 7). The chain check is a gate.
     - The chain check of every CI run, hd and hdll at 0.40 and 0.60 V, 10% in delay and end slew.
   * - R29
     - The chain check's chain had side loads with open outputs, while the driver deck and the capacitance decks
       load every side inverter with four inv_1. In a six-stage hd chain at 0.40 V the open-load version ran 4.3%
       slower per stage pair, with rising edges 21% slower and falling edges 11% faster.
     - high
     - The chain check's circuit, in ngspice and in its Verilog, is a 50-stage FO4 chain of inv_1 whose side loads
       each drive four inv_1 (deck::LoadedChain), its input the driver waveform at the slew given to OpenSTA. The
       method's chain pass keeps its own chain and ramp.
     - The chain check of every CI run, and ChainCheckTest's comparison of the check's Verilog with the deck's
       instances, net by net.
   * - R30
     - At tt_025C_1v80 the tables keep the kit's ramp. hd inv_1 A draws 1.863 / 1.617 fF to its 50% point and
       2.056 fF over the full swing, and with the 50% value a slew-propagated FO4 chain came out 9.4% short.
     - medium
     - The capacitance method follows the corner's driver waveform: the 50% value where the edge is the FO4 shape,
       the full-swing value where it is the kit's ramp. Both are measured at every corner and written to
       tables/capacitance_LIBRARY.csv.
     - The paths check at 1.80 V in all three sample libraries, and the capacitance check at 1.80 V against the
       quasi-static charge.
   * - R31
     - The CI budget counted a parse saving that the project's chain decks cannot give, and left out the driver
       decks, the capacitance decks and secants, the loaded chain of the chain check, the models check and two
       faults.
     - high
     - Each new CI item is measured. Every deck loads the run's model library, with only the bins that the run's
       devices use (method, section 14), and a fault's build configures with the compile lines of the first
       build, colour diagnostics off, so that only the patched units compile again.
     - The CI time under taskset -c 0,1 in each issue's closing note, and the models check, which requires the
       run's library to echo the kit library's results to the last digit.
   * - R32
     - A corner missing the chain check was to be dropped from its sign-off configuration, but the locked limits
       fix the corner, and the verdict would be SIGNOFF FAIL, or SIGNOFF OPEN with sign-off's own key.
     - medium
     - A left-out corner keeps its [[corner]] without lib and is listed as NAME:liberty:CORNER/present. Such a
       configuration ends in SIGNOFF OPEN, which the Makefile's signoff target does not accept, so a miss in a CI
       sample fails CI.
     - The Makefile's signoff target, which requires a last line of SIGNOFF PASS from every sample configuration.
   * - R33
     - Pruning the model library by drawn size removes the bins that the margins solver's width scan of
       pfet_01v8_hvt needs (0.42 to 1000 um, about 39.8 um at 0.40 V).
     - medium
     - A deck whose sizes are not fixed in advance keeps every bin of its scanned device: the margins solver uses
       the section tt_scan, whose devices_scan.spice keeps every bin of pfet_01v8_hvt.
     - The margins stage on the run's model library in every CI run, and RunModelsTest (a template device with a
       parameter width is scanned and keeps every bin).
   * - R34
     - The README and the run report said the cycle times and failure rates ran with global variation, but no
       sample holds one process shift.
     - medium
     - The sentences say mismatch, with global parameters drawn per device.
     - The pending row variation/global.
