Design review
=============

Findings of the first review
----------------------------

Three reviewers read the requirements and the architecture before any design work and reported the faults
they could show from the kit's netlists, the shipped Liberty and the signoff manual. Each row gives the
failing case, its severity (high breaks a result or a gate, medium costs accuracy or budget, low costs
margin), the fix or the reason for none, what covers it, and whether that exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 1
     - A single net chain for both edges of an arc adds the clkpos stage of sg13g2_dfrbp_1 to CLK to Q rise
       (about 26 ps, +14 % at 18.6 ps and 1 fF). dlhq_1, dllrq_1 and sdfbbp_1 split their edges the same way.
     - high
     - The decomposition derives the chain for each output edge from the device that conducts for that edge.
     - A unit test on the dfrbp_1 stage table (the rise chain has no clkpos stage); the unseen-point gate on
       each edge.
     - no: the decomposition is not built (plan:decomposition)
   * - 2
     - Misses left out before the gate runs hide a planted fault, and the signoff cell list can name a cell
       that is no longer written.
     - high
     - ``drivedelay gate`` judges every modelled arc, written or left out, and fails on an unlisted miss, a
       stale row, and a signoff cell list that differs from the written files.
     - Gate.UnlistedMissFails, Gate.StaleRowFails, Gate.CellListsMustBeEqual; the gate in every CI run.
     - yes; the two planned faults are not built (plan:fault rows)
   * - 3
     - Negating an alpha whose C is near zero leaves a monomial, which stays convex, so the convexity fault
       would pass.
     - high
     - The patch negates the alpha of the load factor of PrimFallA's dominant term, and the fault's build
       checks that C / alpha lies inside the sampled load range.
     - The fault alpha_wrong_sign_convexity.
     - no: the fit is not built (plan:fit:gposy, plan:fault:alpha_wrong_sign_convexity)
   * - 4
     - A library that holds only a latch or only a clock gate can't map a design of flip-flops.
     - medium
     - One small design a cell kind, mapped from the union of the written files with no kit library.
     - synth/map.sh fails on any Yosys internal cell left. CI maps one design a kind from synth/ (dfrbp_register,
       sdfbbp_scan, dlhq_chain, dllrq_chain, gated_register through Yosys ``clockgate``) and times each against
       ngspice in the path gate.
     - yes
   * - 5
     - Stage variables fall outside the fit ranges (keeper stacks at 210 nm, a lumped sdfbbp_1 stack at
       275 nm, the last stage at 300 fF plus its node).
     - medium
     - Ranges of 0.2 to 4 um and 0.5 to 330 fF, checked against ``drivedelay stages``; a stage outside its
       range is an error.
     - A unit test that evaluation outside the range fails; a CI check of every derived stage.
     - no: primitives and stages are not built (plan:primitives, plan:decomposition)
   * - 6
     - Side states multiply the cell runs (102 transients a grid point for the six cells).
     - high
     - Five probes pick the states; states that agree within 0.1 % or 0.2 ps at all probes are grouped (case 2
       below), and only the fewest groups that give the largest delay and slew of every edge at every probe
       run on the grid. config/ci.toml names the fixed sample. On sg13g2_sdfbbp_1 the 16 states of CLK, D,
       SCD and SCE form 2 to 4 groups on each asynchronous arc, and one or two states run on the grid.
     - SideState tests, SideState.SlowestDiffersBetweenProbesKeepsBoth in both orders; CI prints each phase's
       runs and CPU time, and each library's comment names the states that ran.
     - yes
   * - 7
     - A maximum step of a tenth of the input transition costs 3.2 s a transient.
     - medium
     - A 5 ps maximum step with breakpoints at the ramp corners and a window timed from the transition and load.
     - Sweep.CellDelayAtGridCornersAgainstOnePicosecondStep (delay within 0.5 % of a 1 ps run).
     - yes
   * - 8
     - ngspice keeps every plot in shared mode, about 2.5 GB a worker over a grid.
     - medium
     - Decks save only the measured nodes and each plot is destroyed after reading.
     - Session.ThousandTransientsKeepMemoryFlat.
     - yes
   * - 9
     - A cache key over the corner library alone misses the nested model files and the OSDI code.
     - medium
     - The key covers every file ngspice opens, followed through .lib sections and .include, the .spiceinit,
       its OSDI libraries and libngspice itself.
     - Cache.KeyChangesWhenNestedModelFileChanges.
     - yes
   * - 10
     - No stage error budget: stages at 5 % worst give about 7.1 % on an arc.
     - medium
     - Aims of 2.5 % worst in delay and 3.5 % in slew for each primitive.
     - The primitive section of the report; the arc gate.
     - no: primitives and the report are not built
   * - 11
     - 200 fit points are too few for a four-term model in six variables.
     - low
     - At least eight points per parameter of the largest model (500), 200 validation points.
     - The report's point and parameter counts.
     - no: primitives and the report are not built
   * - 12
     - The Elmore estimate has no transition term, so its arcs always miss.
     - medium
     - None. Elmore is the paper's baseline and stays in the report with its error; its rows hold back a
       release.
     - The report and the pending list.
     - no: the Elmore estimate is not built (plan:fit:elmore)

Later findings of the architecture review
------------------------------------------

Found while the first cells were built, by simulation where a run is named and by reasoning otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - 13
     - A stage can switch before its input reaches the threshold, so its delay is negative, which no gposy or G0
       term can express. This is the case R2.1 below.
     - high
     - Delay models fit the time from the start of the input ramp to the output crossing, and the stage sum takes
       the input's crossing time on its ramp off again.
     - A fit test at the point of R2.1 and the primitives' validation figures. The primitive tables carry the
       time from the input's start (PrimitiveRuns.NegativeStageDelayKeepsAPositiveTimeFromStart).
     - no: the fits are not built (plan:case:negative-stage-delay)
   * - 14
     - With that fix, each later stage of an arc subtracts a convex function of the log widths, so the arc delay
       is no longer convex in them, although each fitted function is.
     - medium
     - None in the model form. Each fitted function keeps the convexity test, and the stage sums count how
       often the secant test fails on the arc delay, as a figure for the sizing loop rather than a gate.
     - The failed-secant figure of each arc's stage sum.
     - no: the stage sums are not built (plan:decomposition, plan:convexity)
   * - 15
     - The D capacitance of sg13g2_dfrbp_1 was written as the mean over every state of CLK and RESET_B
       (1.361 fF), while D loads 1.72 fF with RESET_B deasserted. STA saw 21 % too little load on every net
       that drives D.
     - medium
     - Each input's capacitance comes from the states in which the cell operates (clear and preset
       deasserted for the other pins, every state for such a control itself). The capacitance ranges keep every
       legal state. Signoff's run now gives 0.9651 to 1.72 fF for D and accepts the written 1.72 fF, so no
       tool row stands for it.
     - Session.OperatingPinCapacitanceAgainstCurrentSource compares the operating value of D with a 1 uA source
       charging the pin (1.720 against 1.714 fF on the rise); the signoff capacitance items in every CI run.
     - yes
   * - 16
     - Without a ``when``, a side-state table takes delay and slew each as the largest over the states that
       run, so at light load RESET_B to Q of sg13g2_dfrbp_1 pairs the slew of the CLK=0 state (23.7 ps) with
       the delay of the CLK=1 state, whose own slew is 20.7 ps.
     - low
     - None. The table must bound every state, and the slower slew is the safe side for the next stage. The
       library comment names the states that run.
     - SideState.SlowestAtAPointInEitherOrder; the comment of each written library.
     - yes
   * - 17
     - The paper's form over one box of 15 ps to 2.6 ns, 0.5 to 330 fF and 0.2 to 4 um missed the primitive aims
       several times over in a feasibility run at review (plain ngspice, InvFall and InvRise, 400 fit and 150
       validation points): a four-term gposy reached 23 (fall) and 8 (rise) times the bound on delay and about 4
       times on slew, G0 did no better, and two fitted stages summed missed by 3.4 to 3.9 times. Slow inputs
       leave a small delay on a long ramp, the slew is not monotone in the opposing width, and a full-swing
       gate charge overstates the load that a stage sees by its 50 % point.
     - high
     - gposy stays the paper's form with its misses reported, and gposy2, the paper's second-order form with
       the opposing width entering as w and 1/w, stands beside it. Every primitive is swept over the internal
       class (15 to 400 ps, 0.5 to 30 fF, 0.2 to 2.5 um), and InvFall and InvRise also over the pin class
       (15 ps to 2.6 ns, 0.5 to 330 fF, 0.21 to 4.48 um from the devices at the sample's pins). The device
       benches give the gate charge to half swing (1.425 fF/um NMOS, 1.228 fF/um PMOS, against 1.686 and
       1.427 over the full swing).
     - The primitive tables of every CI run (doc/primitives.md), the device benches and their second-method
       tests (Devices.CapacitanceAgainstSmallSignal, Devices.HalfSwingGateBelowFullSwing); the fits'
       validation figures once built.
     - partly: the classes, points and benches are built; the fits are not (plan:fit rows)
   * - 18
     - Joining stages by a ramp of equal slew leaves an error floor. In a second feasibility run, two
       simulated inverter stages (no fitting error, half-swing loads, internal ranges) missed the bound at 2 of
       40 points, worst 1.21 times, because stage 2, driven by a straight ramp in place of stage 1's waveform,
       was off by up to 4.7 ps.
     - high
     - Internal-class primitives are driven by a normalised driver waveform scaled to the point's transition,
       and pin-class ones by the pins' ramp. Fit and validation points are 800 and 300 a class, disjoint
       Latin hypercubes from separate seeds.
     - Shape.InverterDelayMatchesARealDriver, Shape.ScaledSpanOfThePwlTextIsTheTransition,
       PrimitivePoints.FitAndValidationShareNoPointAndRepeatFromTheirSeeds; the chain test of two stages
       once the decomposition is built.
     - partly: the shape misses its 1 % aim against a real driver (P1 below); the chain test waits for
       plan:decomposition

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R2.1
     - A stage output can cross before its input does, so the stage delay is negative, which neither gposy nor
       G0 can fit. InvFall with a 4 um NMOS, a 0.2 um PMOS, 0.5 fF and 2.6 ns gave -454 ps in one ngspice run of
       tests/cases/review/invfall_negative_delay.sp
       (the output crossed 0.6 V with the input at 0.48 V).
     - high
     - Not built yet. The primitives fit the time from the start of the input ramp to the output crossing, which
       is positive and grows with transition; the stage sum subtracts the known half ramp; residuals are
       weighted by the delay bound. The rule stands in the plan:primitives row.
     - A primitive test at that point, once primitives exist.
     - no (plan:case:negative-stage-delay)
   * - R2.2
     - States that differ only in blocked inputs give equal delays within simulator noise, no state wins all
       five probes, and the full state sweep breaks the CI budget.
     - high
     - States within 0.1 % or 0.2 ps at every probe form one group, and only the fewest groups that cover the
       largest delay and slew at every probe run. On sg13g2_dfrbp_1, the RESET_B arcs group (CLK, D) into two
       groups by CLK, and two states run instead of four.
     - SideState.StatesWithinBandFormOneGroup, SideState.FloorGroupsFastSlews, SideState.JustPastBandSplitsGroups.
     - yes
   * - R2.3
     - Once an arc is listed as a miss, the gate no longer sees it get worse, so a planted fault or a bug in a
       listed arc passes.
     - high
     - A listed arc's measured worst error must match the figure in its row within 0.1 percentage point, or the
       gate fails with "changed miss". The faults, once built, accept that message.
     - Gate.ListedMissThatGrewFails.
     - yes
   * - R2.4
     - An arc that passes the drawn validation points but misses a grid corner or a point between grid lines in
       signoff can be neither written nor left out.
     - high
     - The gate judges the table as written at every grid point, at the centre of every grid cell and at the
       drawn points. A row may name the point that signoff found ("at T ns, L pF"), which is then simulated
       and judged too.
     - Pending.RowsAndLeftOutArcs; the gate's samples in every CI run.
     - yes

Findings of our own runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - O1
     - On the shipped 7x7 grid, bilinear interpolation missed the bound between the first two load points
       (1 fF and 23.4 fF) on the slews of sg13g2_dfrbp_1: CLK to Q_N fall by 10.8 % and RESET_B to Q_N rise by
       20 % at drawn points.
     - high
     - The centre of every grid cell is simulated, and a cell whose centre misses by more than 0.8 of the bound
       is split on the axis with the larger curvature, keeping every shipped point. The added points stand in
       each Liberty file's comment.
     - The unseen-point gate over grid, centre and drawn points in every CI run.
     - yes
   * - O2
     - Where several side states run, taking the slew of the state with the largest delay makes the slew table
       jump where that state changes, and bilinear interpolation misses between such points (15 % on
       RESET_B to Q_N).
     - high
     - Delay and slew are each the largest over the states that run.
     - SideState.SlowestAtAPointInEitherOrder; the unseen-point gate.
     - yes
   * - O3
     - At the grid's fastest corner, a 5 ps maximum step measures the 15 to 19 ps output slews of CLK to Q
       1.9 % and 3.4 % above a 1 ps run at reltol 1e-4.
     - medium
     - reltol 1e-5 and trtol 1 bring the gap to 0.7 % and 1.2 % at about the same run time, and the delay to
       within 0.01 %. The slew gap left is well inside the bound, so no row stands for it.
     - Sweep.CellDelayAtGridCornersAgainstOnePicosecondStep holds delays to 0.5 % and these slews to 1.5 %,
       which reltol 1e-4 would miss, and prints every gap.
     - yes
   * - O4
     - With the other output unloaded, as the plan first had it, our tables of sg13g2_dfrbp_1 stood 3.6 % above
       signoff's runs at grid points (CLK to Q rise at 96.6 ps and 23.4 fF: 280.3 ps against 270.5 ps) and 3.0 %
       on RESET_B to Q, because signoff's bench loads Q and Q_N alike. The gap ate most of the bound, and a row
       naming a point that signoff found could never be shown by our own runs, so the gate would call it stale.
     - high
     - Every output carries the point's load, as on the sign-off bench, and the outputs of one arc are measured
       from one transient. Signoff's grid points now agree within 0.1 ps (270.5 ps against 270.5 ps), and the
       dfrbp_1 runs dropped by a third. In dfrbp_register, where Q_N is open, STA now sits 3.75 % below the
       transistor-level run on CLK to Q rise, inside the 10 % of the path gate.
     - Stimulus.ClockToQCountsEdges checks the loads; the signoff arcs check in every CI run.
     - yes
   * - O5
     - The charge of a pin's rising and falling edge is integrated until the cell has settled, so both edges
       carry the same charge and rise_capacitance equals fall_capacitance within 0.1 %. A swapped edge can't show.
     - low
     - None. This is charge over swing as signoff measures it (CLK of dfrbp_1: 3.748 fF written, 3.748 fF in
       signoff's run). The dynamic difference between the edges would need a window inside the ramp.
     - Session.IdealCapacitorByChargeOverSwing; the signoff capacitance items.
     - yes
   * - O6
     - The D capacitance of sg13g2_dfrbp_1 depends on RESET_B: 0.97 to 1.04 fF with reset asserted and 1.72 fF
       without. The mean over the states (1.361 fF) passed signoff but understated the load in operation.
     - medium
     - Fixed as finding 15: the operating states give the written value, and the ranges keep every state.
     - Session.OperatingPinCapacitanceAgainstCurrentSource; the signoff capacitance items.
     - yes
   * - O7
     - Checking every grid cell's centre costs about as many runs as the shipped grid itself (235 grid runs and
       294 refinement runs for the two cells), which the budget of the plan does not count.
     - medium
     - None yet. The centres are the points between grid lines that signoff simulates, and our gate judges every
       one of them. For the six cells the phase must be counted in the budget, or screened by the curvature of
       the grid first.
     - CI prints the grid refinement phase with its runs and CPU time.
     - yes
   * - O8
     - Cells split in the last refinement round were not checked at their own centres.
     - low
     - A final round checks the centres of the new cells without splitting them, and the gate judges those
       centres too.
     - The unseen-point gate's centre samples.
     - yes

Review of the NLDM backbone
---------------------------

A review of the first two cells ran CI on a clean clone, gave every subcommand bad input, planted a draw of
24 faults (seed 4187) in the measurement and checking code, and compared the written tables with runs at
points drawn apart from the project. The tables held; what did not hold is below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - B1
     - ``--cells A,A`` overwrote good data and let ``lib`` write every timing group twice; ``A,,A`` wrote one
       library and failed.
     - medium
     - A repeated or empty cell name is refused before any run.
     - Config.CellListRefusesEmptyAndRepeatedNames, Command.RepeatedOrEmptyCellIsRefusedBeforeAnyRun.
     - yes
   * - B2
     - A cache entry that was valid JSON but lacked a value, or held other names than its request, was a hit.
     - high
     - An entry records the names it answers and a SHA-256 of its values. An entry that disagrees with its
       request or its checksum is an error naming the file.
     - Cache.EntryWithNoValuesIsAnError, Cache.EntryMissingOneValueIsAnError, Cache.EntryWithAnExtraValueIsAnError,
       Cache.EditedValueFailsTheChecksum.
     - yes
   * - B3
     - Every subcommand read config/ci.toml before its error handling, so a missing file aborted even ``sweep``,
       and the file's corner was never used.
     - medium
     - Each subcommand reads only what it uses, inside the error handling. The CI sample's corner is the default
       corner. Outside the project's root the command says so.
     - Command.SweepReadsNoProjectConfiguration, Command.OutsideTheProjectRootSaysSo,
       Command.CornerOfTheCiSampleIsUsed.
     - yes
   * - B4
     - ``sweep`` took a zero or negative transition and returned plausible delays, and could write its results over
       its own points file.
     - medium
     - A point whose TR or CL is not a positive finite number is refused by name before any run. Pin
       capacitance runs use a deck without a load. An output that is the points file is refused.
     - Sweep.TransitionAndLoadMustBePositive, Sweep.OutputFileMustNotBeThePointsFile.
     - yes
   * - B5
     - A killed worker was reported as one failed run while 13 points had no result.
     - medium
     - Failed runs and points without a result are counted apart, and every point without a result is named.
     - Sweep.KilledWorkerNamesEveryPointWithoutResult, Sweep.CleanWorkerThatSkipsPointsIsAnError.
     - yes
   * - B6
     - An unwritable cache or output folder was found only after 98 runs.
     - low
     - Both folders take a probe file before the first run.
     - Sweep.UnwritableCacheFolderStopsTheSweep, Sweep.UnwritableRunFolderStopsTheSweep.
     - yes
   * - B7
     - Unknown keys in the configuration were ignored (``clock`` for ``clocks`` dropped ``clock : true``) and
       values out of range passed (``rounds = -1`` skipped refinement).
     - high
     - An unknown key is an error naming the file and key, and every value is checked against its range.
     - Config.UnknownKeyNamesFileAndKey, Config.ValuesJustPastTheirRange, Config.CellEntriesAreChecked.
     - yes
   * - B8
     - ``lib`` wrote values made under one time unit against a header of another.
     - medium
     - The data file records the library units, and ``lib`` refuses a mismatch.
     - LibraryUnits.DataMustBeInTheHeadersUnits.
     - yes
   * - B9
     - Seven planted faults survived: two in the curvature of grid refinement (every test table was even and
       separable), two in the gate's table name and load index (``run_gate`` had no test), and a changed seed
       constant of the validation draw, whose hash was also not the FNV-1a it claimed to be.
     - medium
     - Tables that are uneven and not separable, a one-arc gate fixture with and without a written library, the
       true FNV-1a offset basis and one pinned drawn point. Correcting the constant moved every drawn
       validation point.
     - Refine.UnevenGridReadsTheCellsOwnLoadLines, Refine.UnevenGridSplitsTransitionBentThreeTimesAsMuch,
       GateRun.WrittenLibraryPasses, GateRun.LibraryValuePastTheBoundIsOneUnlistedMiss,
       Points.StreamSeedIsFnv1aOfTheName, Points.DrawnValueStaysPut.
     - yes
   * - B10
     - The path gate counted four port-to-D paths of 0 ps against 0 ps among its 16 passing ends.
     - low
     - A path that passes through no cell is printed apart and not compared, and a design with no path through a
       cell fails.
     - PathsSelect.WireOnlyPathEndsAreLeftOut, PathsSelect.DesignOfWiresOnlyFails.
     - yes
   * - B11
     - A pending row could name a point between grid lines that characterise had not simulated yet, and the gate
       judged the arc without it; ``run_gate`` with no cell judged nothing and passed.
     - low
     - The gate fails on a row's point that the data lacks, and on an empty cell list.
     - GateRun.RowPointThatWasNotSimulatedFails, GateRun.EmptyCellListFails.
     - yes

Findings of the four further cells
----------------------------------

Found while sg13g2_dfrbp_2, sg13g2_dllrq_1, sg13g2_sdfbbp_1 and sg13g2_slgcp_1 were characterised and their
small designs timed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - C1
     - The side step set every free pin in one step. On the RESET_B clear arc of sg13g2_dllrq_1 the state
       GATE_N=1, D=0 closes the latch while D falls, a race, and the state GATE_N=0, D=0 leaves Q low, so
       no clear edge can be measured.
     - high
     - The side step moves one pin at a time in the listed order and skips a pin already at its level. An arc
       may give a ``legal`` function of its free pins, and only the states that meet it run (GATE_N + D here).
     - Stimulus.SideStepMovesOnePinAtATimeInOrder, Stimulus.LegalSideStatesOfTheLowLatchReset.
     - yes
   * - C2
     - Arcs were named by their pins alone, so the clear and preset arcs from RESET_B to Q of sg13g2_dllrq_1,
       and the CLK arcs of sg13g2_sdfbbp_1 with and without ``when : "SCE"``, shared one gate verdict, one
       pending key and one written timing group.
     - high
     - Every arc is named by pins, timing type and condition (left-out:nldm/tt/CELL/RELATED-OUTPUT/TYPE[/WHEN]).
       The gate refuses a library with two alike timing groups, and the shipped grid is matched on the
       condition too.
     - Pending.ConditionalArcKeys; the unseen-point gate on the 23 arcs of the six cells.
     - yes
   * - C3
     - In dllrq_chain one reset clears both latches. OpenSTA timed rst_n rising to q rising through the second
       latch's preset arc at 0.131 ns, but that arc can't fire while the same reset holds the latch's D low,
       and the transistor-level run found q rising 0.323 ns after rst_n through the first latch (59 % apart).
     - medium
     - The constraints declare that path false, with the reason, and STA times the release from the second
       latch's D (0.105 ns to it, within 2.1 % of ngspice). The path gate's stimulus search still does not check
       that a run follows the path that STA reports, so a path that the design can't sensitize is compared
       with another one.
     - The path gate in every CI run. No test yet checks that a run follows STA's path.
     - partly (plan:case:path-sensitization)
   * - C4
     - D of sg13g2_sdfbbp_1 loads 2.13 fF with SCE low and 1.20 to 1.29 fF with SCE high. The operating
       states keep both modes, so 1.685 fF is written, 21 % below the load in functional mode. Signoff's bench
       measures 1.129 to 1.254 fF and accepts the value at 1.34 of its factor of 1.35.
     - medium
     - None yet. Taking a data pin from the states whose scan enable selects it (and a scan input from the others)
       would write 2.13 fF, which signoff's bench would then refuse, so its item would stand under a tool row.
     - The signoff capacitance items; the per-state values in the data file.
     - no (plan:case:scan-data-capacitance)

Findings of the transient-cost work
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - T1
     - The settling window of 0.6 ns plus 10 ns/pF left a heavily loaded output short of its rail when the next
       edge came. The falling delay after a rise at 0.3 pF and 18.6 ps came out 0.94 % short of a run with
       60 ns/pF (Q_N of sg13g2_sdfbbp_1 from SET_B), and the 1 ps step reference shared the window, so no step
       test could show it.
     - medium
     - 30 ns/pF, within 0.057 % of the 60 ns/pF run on every delay at the five probes of every arc. With the long
       maximum step this costs 2.5 % more time points.
     - The settle table of doc/transient_steps.md, made by ``drivedelay steps``.
     - yes
   * - T2
     - A 5 ps maximum step held every transient to about 2,500 time points, most of them in quiet settling
       windows, and still left fast slews up to 1.45 % above a 1 ps run.
     - medium
     - A 1000 ps maximum and print step with reltol 1.5e-6: about 700 time points a run, delays within 0.033 %
       and slews within 0.40 % of the 1 ps run at the five probes of every arc. The pin-capacitance deck keeps
       5 ps, because a 200 ps step moved a charge by 0.6 %.
     - Sweep.ClockToQAtConfiguredStepsAgainstOnePicosecondStep, Session.PinCapacitanceAgainstOnePicosecondStep.
       In the CI run of commit 2845960 the unseen-point gate's worst figures moved by at most 0.18 percentage
       point on 21 of the 23 arcs, and by 0.46 and 0.38 on CLK to Q of sg13g2_sdfbbp_1 without and with SCE
       (3.46 % to 3.92 %, and 3.54 % to 3.92 %, at a cell centre).
     - yes
   * - T3
     - An ngspice session grows with every deck it loads. Over 147 runs of one worker, a new deck for every run
       cost 39 s of CPU more than three decks stepped by alterparam (about 0.27 s a load), and one probe saw a
       load get about 1.7 ms slower for every earlier load.
     - low
     - The worker pool keeps a worker on its loaded deck while that deck has points, so a worker loads each
       deck about once, and a worker replaces its own image after 40 loads, keeping its process, its socket and
       its CPU account. Without that, the pin-capacitance runs, one deck each and last in a characterisation,
       paid for the growth: 174 s of CPU in the CI run of commit e664755 with fresh workers, 255 s in that of
       commit 2845960 at the end of one long-lived pool.
     - Pool.WorkerStartsAfreshAfterItsLoadsAndKeepsItsAccount; CI prints each phase's runs and CPU time.
     - yes

Findings of the primitives work
-------------------------------

Found while the device benches, the driver waveform and the primitive decks were built, by the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - P1
     - A driver shape taken from one inverter on a 78 ps ramp put an inverter that it drives 2.9 % to 8.8 % off
       the same inverter driven by a real inverter of the same output transition (at 40 ps, 2 fF and 150 ps,
       10 fF, both edges, at commit 811f879). The shape of a driver's edge depends on how fast its own input is
       and on the gate that it drives, which an ideal source does not feel.
     - medium
     - The shape is taken from the fourth inverter of a chain in which every stage carries 3.9 fF beside the
       next stage's gate. Against a real driver on a ramp of the point's own transition the gap is -0.2 % to
       -3.1 %, and against a real driver on a 78 ps ramp -2.5 % to +5.8 %. Seven of the eight comparisons miss
       the 1 % aim and stand in signoff/pending as case:driver-shape rows. A straight ramp of the same
       transition, printed by the same test, is -3.2 % to -6.7 % off against the driver of like speed, and -4.6 %
       to +0.9 % against the driver on a 78 ps ramp, where it beats the shape at 40 ps.
     - Shape.InverterDelayMatchesARealDriver, which fails on an unlisted miss and on a stale row.
     - partly: the misses are listed
   * - P2
     - The internal nodes of a stack that starts from a DC operating point sit near the rail (0.98 V and 1.01 V
       in PrimFallB at fit point 0), while the edge before leaves them near 0.78 V after 2 ns, still creeping
       up. A precharge timed by each point's own settling would give every point another node voltage.
     - medium
     - PrimFallB, PrimRiseB, PrimCoFall and PrimCoRise start from a sharp opposite edge and hold 40 ns for every
       point (0.85 V and 0.87 V at that point with the former two-device slot, 0.87 V with the one device of
       R2). A point whose generous settling estimate exceeds the hold is
       refused; the slowest point of the configured draw needs 38 ns.
     - PrimitiveRanges.PrechargeLongerThanTheHoldIsRefused; plain ngspice on the rendered deck at commit
       1999140 for the node voltages.
     - yes
   * - P3
     - A lumped width weq realised as two equal devices of 2 weq stands in for two unequal series devices. At
       w1 = 3 w2 (either order) PrimFallA was 1.8 % to 1.9 % off in delay and 1.6 % to 1.8 % in slew. Since R2
       only the clock-mode sequential primitives lump two devices: with the pass device three times the
       driver, or the reverse, SeqFallClock is 1.5 % and 4.5 % off in delay and 4.2 % and 5.3 % in slew.
     - low
     - None in the primitive; the cells' clock-mode pairs are equal (XN9 and XN8 of sg13g2_dfrbp_1, 740 nm).
       The gap is printed so that the decomposition can weigh it.
     - PrimitiveRuns.SeriesEquivalentWidthAgainstExplicitDevices on SeqFallClock, which holds equal widths to
       0.001 %.
     - yes
   * - P4
     - The device decks have no output statement, so plain ``ngspice -b deck.sp`` refuses them with "no
       simulations run".
     - low
     - None; they run with ``ngspice -b -r deck.raw``. The primitive decks run through ``drivedelay decks``,
       which adds ``.meas`` statements.
     - Devices.RenderedDecksRunInPlainNgspice; Session tests of the ``.meas`` printout.
     - yes
   * - P5
     - The clock-mode sequential primitives swung the transmission gate's two devices together and took the
       inverter's off device as the opposing one. In sg13g2_dfrbp_1 clkneg leads clkpos by 29 ps at 18.6 ps on
       CLK (84 ps at 2.51 ns), and the device that fights net5 is the keeper on clkpos. Driving the cell's
       net5 stage with both gates together made its fall 26 % slow and its rise 13.5 % fast, and a 0.42 um
       keeper moved the primitive's delay by 7.1 % (plain ngspice at review of commit d704929).
     - high
     - The opposing device is now a keeper on the switching input, which also holds the output at its rail
       before the edge, so the decks need no ``.ic``. The skew between the two gates is open: a skew variable,
       or the clock inverter inside the primitive, must come with the decomposition that measures it.
     - The stage sums against the cells once built.
     - partly: the keeper is built; the skew stands as plan:case:seq-clock-skew
   * - P6
     - PrimFallB is switched straight from a pin in CLK to GCLK of sg13g2_slgcp_1 and RESET_B to Q of
       sg13g2_dllrq_1, whose transitions reach 2.5 ns, while only InvFall and InvRise have the pin class.
     - high
     - None yet: the issue gives the pin class to the inverters alone. A pin class for each primitive that a
       pin switches needs the stage table to say which.
     - A test over the six cells that the first stage of every arc has a class that holds its transitions.
     - no (plan:case:pin-class-stacks)
   * - P7
     - The last stage of an arc carries the pin's load but is driven by another stage, while the pin class
       drives it by the straight ramp. Against a real driver the ramp put an output inverter 2.2 % to 11.0 % off
       in delay (plain ngspice at review of commit d704929).
     - high
     - None yet: an output class on the driver shape over the full load range, beside an input class on the
       ramp over the full transition range, would split the pin class as the plan's "full transition range or
       full load range" suggests.
     - A chain of an internal stage and the output inverter against a direct run at the library's load
       indices.
     - no (plan:case:output-stage-input)
   * - P8
     - The shape misses most where the driver's own input is slower than its output: at 43 ps and 5 fF with a
       real driver on a 100 ps ramp it is +9.1 % (rise) and +6.0 % (fall) off, where a straight ramp is -2.1 %
       and -0.5 %. One shape cannot follow the ratio of a driver's input to its output transition.
     - medium
     - None in this issue; the case is listed and the primitive aims stay aims.
     - Shape.InverterDelayMatchesARealDriver, with the rows ``case:driver-shape/*/43ps/driver-ramp-100ps``.
     - partly: listed
   * - P9
     - The half-swing gate figure is taken from the rail where the device is off with its drain at the source
       rail, while a fan-out inverter on a rising input takes its PMOS's other half with the drain at the
       output's starting rail. The bench's figures gave sg13g2_inv_1 2.43 fF against 2.68 fF (rising) and
       2.61 fF (falling) in place (plain ngspice at review of commit d704929).
     - medium
     - Fan-out figures per device and input edge, with the gate starting from its rail before the edge and
       the drain held where the inverter's output starts. They give sg13g2_inv_1 2.783 fF and 2.666 fF, 3.9 %
       and 2.2 % above the inverter in place, because its output has moved by the input's 50 % crossing; held
       at its rail, the inverter in place comes within 0.1 % of the bench.
     - Devices.FanoutLoadOfAnInverterInPlace, Devices.CapacitanceAgainstSmallSignal.
     - partly: the misses stand as case:fanout-load rows


Findings of the third review
----------------------------

A run at review with decks written apart from the project, a review of the plan and a bad-input probe of
commit 4f50711 (278 probes) found the cases below. Each fix has a test that fails on that commit's behaviour.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 22 7

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R1
     - The rise_transition of CLK to Q of sg13g2_sdfbbp_1 at 0.7604 ns and 7.635 fF was written as 44.32 ps
       against 41.80 ps in our run (+6.03 %, 1.21 times the bound), in the first load interval (1 to 23.4 fF)
       of a cell whose centre passed at 0.78 of the bound. The bound follows the slew, which is smallest at the
       small end of the interval, so the error over the bound peaked away from the centre.
     - high
     - Refinement predicts the worst point of every cell from the centre's error, spread over the cell by the
       curvature of each axis, and simulates that point where the prediction passes half the bound; a miss
       there past 0.8 of the bound splits the cell as a centre does. Probes are judged by the gate, and the
       review's point is a named case of both CLK to Q arcs (2.76 % after the fix).
     - Refine.PredictionFindsTheWorstPointOfACellWhoseCentrePasses, Refine.PredictionInTheLastIntervalOfBothAxes,
       GateRun.ProbePointPastTheBoundIsAMiss, GateRun.NamedCaseIsPrintedOnItsOwn; the cases in every CI run.
     - yes
   * - R2
     - PrimFallA, PrimFallB, PrimRiseA and PrimRiseB realised the lumped slot as two devices of 2 weq, a
       three-high stack, where nearly every stack of the six cells is two high. Against one device of weq the
       pair ran 1.4 % to 5.2 % fast in PrimFallA and 13.5 % to 49.5 % slow in the B stacks, whose switch had
       two internal nodes to discharge (550 nm devices, 15 and 200 ps, 2 and 10 fF).
     - high
     - The slot of the four stack primitives is one device of width weq. The clock-mode sequential primitives
       keep their pass and driver devices, which are the cell's own two devices.
     - PrimitiveRuns.StackSlotAgainstOneExplicitDevice (within 0.001 %),
       PrimitiveRuns.OneDeviceSlotAgainstTheFormerPair, PrimitiveRuns.SeriesEquivalentWidthAgainstExplicitDevices
       on SeqFallClock for finding P3.
     - yes
   * - R3
     - ``primitives tables`` took the configured draw on trust: a seed or range changed after the sweep, a point
       edited outside its class, a result copied over its neighbour, two results swapped or a changed
       ``CORNER`` passed with exit 0, and a table listed variables beside figures measured at another point.
     - high
     - Every result of ``sweep`` carries its point's label, stepped values and the SHA-256 of its point, and
       the tables step compares every point with a fresh draw and with its result, naming each difference.
     - The five PrimitiveTables.*IsRefused tests, Command.SweepResultsNameTheirPoints,
       Compare.ResultsFileNeedsOneResultAPoint.
     - yes
   * - R4
     - ``primitives tables`` wrote each table in place, so a bad row cut one table to its header and a
       read-only table left new tables beside old ones.
     - medium
     - Every row is checked before any table is written, and the tables are written into a new folder that
       replaces the old one. The table folder holds tables only.
     - PrimitiveTables.BadRowLeavesTheOldTables, PrimitiveTables.UnwritableOutputLeavesTheOldTables,
       PrimitiveTables.TableFolderHoldsTablesOnly.
     - yes
   * - R5
     - ``sweep`` checked only TR and CL: TSTART of -1 ns gave a wrong delay with exit 0, and a negative WOP
       crashed the worker.
     - high
     - Every width, TSTART and TSTOP is checked before any run, and a primitive's point outside its class is
       refused as ``primitives points`` refuses it.
     - Sweep.WidthsAndWindowJustPastTheirLimitsAreRefused, Command.SweepRefusesUnusableValuesBeforeAnyRun,
       PrimitiveRanges.SweepRefusesPrimitivePointsOutsideTheirClass.
     - yes
   * - R6
     - A damaged ``decks/driver_shape.csv`` (a missing level, a cut edge, an end time of 1e12, which gave
       transients of 15 s to 399 s) was accepted; ngspice 45 ignores ``itl5``, so nothing bounded a run; and a
       killed driver left its worker running under PID 1.
     - high
     - The reader takes exactly the generator's levels, a span inside what the generator's cuts allow and the
       settings of ``[shape]`` and the corner from the file's comment. Every run stops and fails at the time
       points of ``config/runs.toml`` (``stop after`` in the session, and in a control block of every plain
       deck, whose stopped printout is refused). Workers end with their driver by the parent-death signal.
     - Shape.ReaderRefusesADamagedCommittedFile, Shape.SpanBoundsHoldTheirEdges,
       Sweep.AbsurdWindowFailsAtTheRunLimit, Sweep.RunLimitTakesTheCountItself,
       Sweep.PlainDeckStopsAtItsRunLimit, Pool.WorkerEndsWithItsKilledDriver.
     - yes
   * - R7
     - The benchmark set our sweep against plain ngspice at identical settings (1.20 and 0.97), which measures
       only the driver, since the transient is the cost of both.
     - medium
     - The benchmark also runs the 49 decks at a fixed 1 ps step, the setting of the reference runs, and
       prints every run's CPU time and delay and slew gaps against it. The aim is a tenth of the CPU of the
       1 ps decks at delays within 0.1 % and slews within 0.5 %; the identical-settings ratio is the driver's
       overhead. ``compare`` gives delay and slew gaps with limits of their own.
     - bench/plain_ngspice.sh, run by hand (README, Benchmark); Compare.FigureJustPastItsLimitIsApart,
       Compare.LargestGapIsTakenInEitherOrder, Command.CompareTellsFiguresApartFromFiguresUnread.
     - yes
