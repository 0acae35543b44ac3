Design review
=============

etlow characterises six sky130 cells from 1.8 V down to near threshold with
ngspice and writes Liberty for OpenSTA and Yosys. Before the first stage was
built, the plan (etlow architecture) was examined for faults in normal
operation, at its limits and mode changes, and in its budgets. Twelve distinct
faults were found and the plan was changed to fix each one (Design review of
the etlow plan). A second round after the first landing added five more
(DR13 to DR17), and later rounds DR18 onwards. We keep our own record of them
here, with the test or CI step that covers each fix, and add a later case once
an issue names it.

The project is built in stages. Built so far:

- the simulation layer, ``etlow cells build`` and ``etlow vth``;
- ``etlow lib --supply nom|mid|near`` for all six cells of the study and
  ``etlow_buf_1``, with NLDM tables, an arc for every side state, leakage and
  internal power, index refinement and the unseen-point gate;
- ``etlow lib --twins``, judged by ``signoff run signoff/twins.toml`` in CI;
- the pending list and its check in CI;
- ``etlow corners``, the factorial, OFAT and adaptive corner searches;
- ``etlow mc`` with the random, LHS and Sobol samplers, the derived model
  copy, the 200-sample reference and ``etlow pelgrom``;
- ``etlow boot``;
- ``etlow replay``, which reads a reference's own draws back from ngspice and
  runs them through the samplers' decks;
- the measured input edge of a real driver in every library of our cells,
  its set-up and the definition of pin capacitance chosen on stages of
  every driver kind (``etlow waveform``), and ``etlow stage``, which holds
  every driving arc and each receiving arc to the tables;
- slow and fast libraries of each supply point at -40 and 125 C
  (``--corner slow|fast``), twelve in all, and the eight sf and fs
  libraries of ``near`` (``--corner skewed``);
- ``etlow paths``, which maps designs with Yosys, makes them legal with
  OpenROAD's ``repair_design``, writes SPEF, and holds OpenSTA's whole paths
  to ngspice runs of the same netlist, with the SDF written and read back;
- the lock: ``signoff/etlow.limits.toml`` and ``signoff/twins.limits.toml``
  are equal copies of the locked specification and are included by the two
  configurations;
- CI, which regenerates a fixed sample of cells at ``near`` into
  ``build/lib/sample`` for its ``[[rebuilt]]`` pair and holds its rebuilt
  edge rows to the committed ones (DR34). The fifteen libraries and the
  twins library are rebuilt outside CI.

A finding whose part is not built yet names the row of the pending list
(``signoff/pending``) that stands for that part, as ``plan:PART``. Its test
comes with the part, and the row leaves the list at the same time.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The early and late LVF sigma were quantile distances. Their standard
       error is 1.13/√n (16 % at 50 samples, 8 % at 200), so a correct sampler
       would miss the 20 % bound on about a quarter of the entries.
     - serious
     - Sigma is the sample standard deviation (ddof 1), written as one
       ``early_and_late`` table. Every reference reports its own bootstrap
       standard error.
     - Estimator built: ``tests/test_sampling.py`` holds the spread of the
       ddof-1 sigma over 2,000 seeded Gaussian samples of 200 to the textbook
       standard error within 10 %, and every reference of ``etlow mc``
       reports its bootstrap standard error. Not built: ``plan:lvf``, with
       the LVF check of ``etlow_inv_1`` at ``near`` in CI.
   * - DR2
     - A ``--variation both`` run was judged against a reference that held
       mismatch only. On the rising output of a 1.0 × 0.15 um ``pfet_01v8``
       the process term roughly doubles sigma, so every sampler would miss.
       The plan also took ``MC_PR_SWITCH`` to move no continuous FET, although
       it moves ``sw_polycd``, ``sw_activecd``, the junction capacitances and
       ``sw_nldd``.
     - serious
     - Each variation mode gets its own reference drawn by the kit's
       ``AGAUSS``, and a comparison across modes is refused. Sampled decks
       keep ``MC_PR_SWITCH`` at 0 and set every process variable themselves,
       so no spread is counted twice. The plan's section on the statistical
       switches of the kit lists what the switch moves.
     - Built. ``tests/test_mc.py::test_cross_mode_comparison_is_refused``
       and ``tests/test_mc.py::test_sampled_deck_sets_each_process_variable_once``.
       ``doc/statistics.md`` lists what each switch moves.
   * - DR3
     - The planted fault ``mismatch_off`` could not fail on a value. A miss
       only drops arcs, and a Pelgrom derivative taken through ``mm_z`` is
       zeroed by the same switch, which gives 0 against 0 or a division by
       zero.
     - serious
     - The delay derivative is taken with a DC source in series with each
       gate on the unmodified kit models, and each threshold sigma is computed
       in Python. A zero or non-finite sigma fails the check. The fault runs
       this check at ``near`` as its command.
     - Built. ``etlow pelgrom`` takes the derivative through a gate source
       (``mc.gate_shifted``), and ``[[fault]] mismatch_off`` runs it at
       ``near`` as its command.
   * - DR4
     - When only the arc that missed was dropped, Yosys still mapped the cell
       while OpenSTA had no arc through that pin, so paths fell out of the
       timing reports without a warning.
     - serious
     - A cell is written whole or left out whole at each supply. A cell left
       out is listed as ``etlow:liberty:CELL/CORNER/present`` with its
       measured error.
     - Built. ``tests/test_characterise.py::test_every_input_has_arc``.
   * - DR5
     - The pending list accepted accuracy misses, so a 12 % path error would
       have become a printed row instead of a failure.
     - serious
     - Accuracy gates never stand on the list, and a miss fails CI. Cells and
       corners left out of a library and sampler misses of the study stay on
       the list. The rule for keys is given below the table.
     - Built. ``python -m etlow.pending signoff/pending`` in ``.ci/run``,
       with ``tests/test_pending.py``.
   * - DR6
     - CI rebuilt two cells while its ``[[rebuilt]]`` entries compared them
       with committed six-cell libraries, so it failed on every landing.
       Rebuilding the whole LVF instead would take 62 minutes on 2 cores.
     - serious
     - CI writes its own sample library under ``lib/sample/`` and the twins
       library, each paired with its committed copy in a ``[[rebuilt]]``
       entry (1 % or 0.5 ps). The full libraries are judged by the sign-off
       tool's own reruns, and their LVF in the release run.
     - Built. CI writes ``lib/sample/etlow_tt_025C_0v80.lib`` afresh, five
       cells at ``near``, and pairs it with its committed copy. The sample
       shrank as the plan's budget rule prescribes: with the corner, Monte
       Carlo and bootstrap stages the ``nom`` and ``mid`` libraries took CI
       past 45 minutes, the twins library left CI under DR22, and the whole
       ``near`` library under DR34. Every other library is regenerated
       outside CI, judged by the sign-off tool's reruns on every landing,
       and held to its committed unseen-point summary by
       ``tests/test_characterise.py::test_committed_libraries_pass_the_unseen_gate``.
   * - DR7
     - Refinement looked only at the edge midpoints of a grid cell. A table
       shaped like √((a·s)² + (b·C)²) on an index spaced by a factor of 3
       misses by 2.3 % at an edge midpoint but by 5.9 % at the centre.
     - serious
     - Refinement simulates both edge midpoints and the centre of every grid
       cell, including the last interval of each axis, and splits an interval
       where bilinear interpolation misses by more than 2.5 % or 1 ps.
     - Built. ``tests/test_tables.py::test_refinement_splits_centre_miss``,
       on that analytic table.
   * - DR8
     - The worst error at unseen points went into a report and gated
       nothing, while the sign-off tool tries one point between the grid
       points of each table.
     - serious
     - After refinement, fresh points at one and two thirds of every
       interval in both axes, which no split decision used, are compared with
       bilinear interpolation of the written table. The worst error of every
       written arc must lie within 5 % or 2 ps, and a miss fails CI.
     - Built. ``tests/test_tables.py::test_unseen_gate_limits``, and the
       gate that runs inside ``etlow lib`` in CI.
   * - DR9
     - No command wrote the twins library, and the plan set no gate between
       our own cells and their twins.
     - serious
     - ``etlow lib --twins`` writes the twins library, and
       ``signoff/twins.toml`` gates its median against the kit's tables. Our
       own cells use other devices and sizes, so the kit's tables are no
       reference for their values. Their distance from the twins is reported
       and not gated.
     - Built. ``signoff run signoff/twins.toml`` in CI. The report of our
       cells' distance from their twins waits for ``plan:compare``.
   * - DR10
     - The ``near`` rule (0.1 to 0.2 V above the highest threshold over
       temperature) gave about 1.1 V, which lies above the
       temperature-inversion region that the study is about.
     - serious
     - ``near`` is the highest linear-region threshold of the cell devices at
       tt and 25 C, rounded up to the next 50 mV. We expect 0.80 V for
       ``near`` and 1.20 V for ``mid``.
     - Built. ``tests/test_vth.py::test_proposal_of_the_cells`` pins
       0.80 V and 1.20 V. ``etlow corners`` simulates every cell at ``near``,
       ss, -40 C, 10 % low, the slowest slew and the largest load, and
       ``reports/corners.md`` lists for each cell whether it switched.
   * - DR11
     - ``etlow lib`` read whatever ``etlow mc`` had left behind. ``etlow mc``
       defaults to process plus mismatch, so sigma came out about twice too
       large on rising arcs.
     - serious
     - ``etlow lib`` runs its own mismatch-only Monte Carlo with the sampler,
       n and seed of ``etlow/lvf.toml``. Its result files are named by cell,
       supply, variation, sampler, n and seed, and any other file is refused.
     - Not built: ``plan:lvf``. The test that feeds it a ``both`` file, which
       must fail, comes with it.
   * - DR12
     - At 50 samples the bootstrap tail flag had little power (a log-normal
       delay with σ(ln t) = 0.3 was flagged in 29 % of trials). The 0.1 % hit
       band for corners was narrower than the 0.5 % run-to-run tolerance, so
       a correct OFAT pick could count as a miss.
     - moderate
     - The flag reads the 200-sample runs and also fires when the skewness
       interval excludes zero. Corners are scored by their value in the
       factorial table, and picks within 0.5 % or 0.2 ps of the worst count as
       hits.
     - Corners built: ``tests/test_search.py::test_tie_band_edges`` (just
       inside and just past the band) and
       ``tests/test_search.py::test_worst_pick_in_both_orders``, which the
       planted fault ``worst_pick_swapped`` must fail. Bootstrap built:
       ``tests/test_boot.py::test_log_normal_sample_is_flagged_for_skew``.

   * - DR13
     - Regenerating the LVF of the three typical libraries in CI needs about
       68 CPU minutes a supply, so CI would take over two hours on 2 cores.
       Without LVF the rebuilt files differ from the committed ones and
       ``[[rebuilt]]`` fails on every landing.
     - serious
     - CI regenerates NLDM afresh and the LVF of one fixed cell. Every other
       LVF entry is taken from the committed library only while its recorded
       digests match, and is compared with committed sampler and reference
       sigmas.
     - Not built: ``plan:lvf``. The test that a changed digest refuses the
       committed LVF comes with it.
   * - DR14
     - A slow or fast library at one temperature is optimistic on one edge.
       ``etlow_inv_1`` at ss, 1.62 V, 0.5 ns input slew and 20 fF, run with
       ``etlow.characterise.run_points``: the output falls in 276.6 ps at
       -40 C and 298.9 ps at 125 C, and rises in 307.0 ps at -40 C and
       177.7 ps at 125 C. A library at 125 C alone was 42 % optimistic on
       the rising output.
     - serious
     - ``--corner slow|fast`` writes each corner at both -40 and 125 C,
       twelve corner libraries in all, and every one is locked in
       ``signoff/etlow.limits.toml``. The choice of one temperature by pilot
       runs is gone.
     - ``signoff run signoff/etlow.toml`` on the fifteen corners.
       ``etlow report`` lists the worst temperature of every arc in
       ``reports/cells.md``. ``etlow corners`` checks, per arc and edge,
       whether the two slow libraries reach the factorial worst and the two
       fast ones its best (``reports/corners.md``), and each shortfall stands
       on the pending list under ``study:corners:``.
   * - DR15
     - At ss, -40 C and 0.72 V mismatch gives σ/μ of 24 %, skewness 1.4 and
       a bootstrap standard error of sigma of 8.9 % at 200 samples, so cells
       would drop out of the slow library at random.
     - serious
     - The reference's own bootstrap standard error of sigma is checked per
       arc, and where it exceeds 5 % the reference and the library's sampler
       grow by count (200, 400, 800) until it does not.
     - Not built: ``plan:lvf``. ``etlow mc`` already reports each
       reference's standard error and marks one above 5 %.
   * - DR16
     - One ``[models] waveform`` serves a whole sign-off configuration, while
       a real driver's edge changes shape with supply, and a later change of
       the deck template makes every LVF reference stale.
     - serious
     - The timed-path step settles the input waveform before any LVF
       reference is run.
     - Overturned by DR28, which measures the edge per library, per input and
       per edge, so no single waveform of the configuration is needed.
   * - DR17
     - At ``nom`` a sigma of about 1 ps sits under the 1 ps floor, so a
       sigma written into the wrong arc or a table of zeros would pass.
     - moderate
     - A round-trip test writes distinct known values per cell, arc, side
       state, edge and index and reads them back exactly, and every LVF entry
       is compared with the committed sampler sigmas.
     - Built in part: ``tests/test_lvf.py::test_every_sigma_reads_back_in_its_place``
       writes a sigma for every cell, arc, side state, table kind and index
       point of a test library, all different, and reads each one back in its
       place. No library carries LVF yet, so the comparison with committed
       sampler sigmas is not built (``plan:lvf``).
   * - DR18
     - The both-mode reference at ``near`` has a lucky seed block. Its sigma of
       ``etlow_a21oi_1`` A1 rise is 219.1 ps, where four other blocks of 200
       give 232.5 to 292.4 ps, and the five blocks spread by 11 % while each
       bootstrap standard error says 5.6 to 6.9 %. For skewed delays the
       bootstrap of one sample understates the error of its own sigma.
     - serious
     - The standard error that decides whether a reference grows by count is
       the larger of the bootstrap figure and ½·√((κ − 1)/n) from the sample's
       own kurtosis. The comparison of samplers measures the real spread of a
       200-sample sigma against a reference of 4000 samples. The pending row
       of the both-mode misses names the cause.
     - Cause shown: ``etlow replay`` (``reports/replay.md``) reads the
       reference's draws back and runs them through the samplers' decks, and
       all 2000 delays agree within 0.01 % or 0.01 ps. The block leans +2.1
       standard errors on the ``pfet_01v8`` process threshold and -1.7 on
       ``sw_polycd``. ``tests/test_replay.py::test_replay_of_the_both_mode_reference``
       replays its first three samples, and
       ``study:both_mode_bias:tt_025C_0v80`` names the cause. Not built: the
       kurtosis figure with ``plan:lvf``, and the 4000-sample ranking with
       ``plan:compare``.
   * - DR19
     - The slow libraries are not the slowest below 1.8 V. At ``near`` the
       factorial worst of every arc and edge lies at sf or fs, because the
       kit's sf section slows the ``pfet_01v8`` far more than ss does and fs
       the ``nfet_01v8``. ``etlow_nor3_1`` A rise is 485.2 ns at sf, -40 C,
       0.72 V against 188.3 ns in ``ss_n40C_0v72``, 2.58 times (Design review
       of the etlow plan, case DR19).
     - serious
     - Skewed-process libraries (sf and fs at the slow and fast supply
       levels, both temperatures) join the lock after the comparison step.
       Until then every shortfall stands on the pending list, and the README
       says that the ss libraries are not the setup worst case below 1.8 V.
     - Built in part. ``etlow corners`` compares the slow and fast libraries
       with the factorial worst and best of every arc and edge
       (``reports/corners.md``, ``tests/test_corners.py``), each shortfall
       stands under ``study:corners:``, and the README gives the 2.58 times
       from that report. The skewed libraries of ``near`` are built under
       DR36; ``mid`` and ``nom`` stand under ``plan:skewed_mid_nom``.
   * - DR20
     - OpenSTA reads an LVF table with a misspelt group name or
       ``sigma_type : bogus`` without a warning, and signoff's liberty check
       passes it. In timing the misspelt group is dropped and the bad
       ``sigma_type`` gives a sigma of zero.
     - serious
     - The project reads its own LVF back through OpenSTA, with
       ``sta_pocv_mode normal`` set before any library is read, and a copy
       with a misspelt group must fail.
     - Built for a test library, not yet for a written one (``plan:lvf``):
       ``lvf.readback`` and ``tests/test_lvf.py``. The sigma of each output
       edge comes back from ``report_checks -fields variation`` and both
       sigmas of both edges from ``report_dcalc``, and a copy with a misspelt
       ``ocv_sigma_cell_rise`` and one with ``sigma_type : bogus`` each give
       three misses (OpenSTA 3.1.0 reports 0 and no sigma).
   * - DR21
     - In OpenSTA's POCV modes an arc annotated from SDF carries no sigma, and
       with SPEF a wire arc carries its driver's sigma again.
     - moderate
     - A path quantile that uses LVF is timed from Liberty with lumped loads.
     - Not built: ``plan:lvf``. The read-back of DR20 uses lumped loads and
       no SDF or SPEF.
   * - DR22
     - Rebuilding the twins library took 1066 s of the 2546 s that CI ran on
       2 cores, and LVF and timed paths are still to come, so CI would pass
       its 45-minute budget (Design review of the etlow plan, case DR22).
     - moderate
     - CI rebuilds the ``near`` library of our cells only. The twins library
       is rebuilt outside CI, and signoff's reference and arcs checks still
       judge the committed file on every landing.
     - ``.ci/run`` has no ``etlow lib --twins`` and ``signoff/twins.toml`` no
       ``[[rebuilt]]``. The stage times of a CI run on 2 cores are in the
       closing note of the issue that made the change.
   * - DR28
     - Ramp-characterised tables are optimistic in paths near threshold. The
       output of a cell at ``tt_025C_0v80`` has a long tail, and the next
       cell switches inside it, so the second of two ``etlow_inv_1`` was
       9.6 % (rise) and 19.2 % (fall) faster in OpenSTA than in ngspice, and
       a synthesised parity tree was 11 % optimistic end to end (Design
       review of the etlow plan, case DR28).
     - serious
     - Every library of our cells is characterised with the measured output
       edge of ``etlow_inv_1`` driving each input, at the library's own
       corner, rising and falling apart at every index slew and three
       more inside each interval (``etlow waveform``,
       ``reports/waveform.md``). Each input pin names its two
       edges with ``driver_waveform_rise`` and ``driver_waveform_fall``, and
       every deck of our cells applies them, interpolated between index slews
       as Liberty reads them. The twins keep the kit's ramp.
     - ``etlow stage`` on each typical library, against chains of
       ``etlow_inv_1`` and each arc simulated whole (``reports/stage.csv``,
       ``reports/waveform.md``), in CI at ``near`` against the committed
       rows. ``signoff run signoff/etlow.toml --only arcs`` on a copy of the
       project whose ``near`` library named each pin's falling shape for its
       rising edge failed 35 of the 235 arcs items, all of rising inputs, so
       signoff reruns the arcs with the waveforms that each pin names, rise
       and fall apart. ``tests/test_stage.py`` holds a receiver driven alone
       by the edge captured in its chain to the chain, and
       ``tests/test_drive.py`` and ``tests/test_waveform.py`` the edge and
       its interpolation. Every reader of a library refuses a waveform row
       whose 20 to 80 % time is not its slew within the rounding of its
       times, and a waveform name given twice (``tests/test_waveform.py``).
       ``etlow stage`` refuses a library of our cells without its edges, and
       edge rows that do not hold each input, slew and edge of the library
       once (``tests/test_edges.py``, ``tests/test_stage.py``). In CI
       ``etlow edges`` holds the rebuilt edge rows of the sample library to
       its committed ones. The set-up of the edge was chosen again under
       DR29.

   * - DR29
     - The measured edge was chosen on stages driven by ``etlow_inv_1``, the
       set-up's own driver. On mapped designs driven by every cell, whole
       paths came out 9 to 21 % pessimistic and the tables a median 5 % slow,
       because the receiver's open output kicks back on the last fifth of
       its input and gives the edge a later tail than edges in circuit
       (Design review of the etlow plan, case DR29).
     - serious
     - ``etlow stage`` drives every receiving arc from every driving arc of
       the library, each fed by a real stage. ``etlow waveform`` scores five
       edge set-ups and three definitions of pin capacitance on it at
       ``tt_025C_0v80``, ``tt_025C_1v20``, ``tt_025C_1v80``,
       ``ss_n40C_0v72`` and ``ff_n40C_0v88``, and takes the pair with the
       smallest largest median chained delay error over driver kinds. The
       choice is ``etlow_inv_1`` driving the receiving input with its output
       loaded at the middle of its load index, and the charge within the
       input's 20 to 80 % window: largest median -3.93 % against +10.32 %
       for the edge before (``reports/waveform.md``).
     - Built. ``reports/waveform.md`` and ``reports/stage.csv``;
       ``tests/test_waveform.py`` holds the libraries to the report's choice
       and the choice rule in both orders, ``tests/test_characterise.py`` a
       linear capacitor on the input against each charge definition, and
       ``tests/test_stage.py`` the matched capacitance and its inverse. The
       driver kinds still past ±3 % stand under ``stage:`` on the pending
       list. The whole path is held by ``etlow paths`` (DR31, DR32).
   * - DR30
     - The stage check scored a stage at ngspice's own input slew, while
       OpenSTA feeds it the slew of the previous table, which ran about 4 %
       high, so a median of -1.0 % alone came with pessimistic paths (Design
       review of the etlow plan, case DR30).
     - serious
     - A stage is a driver and its receiver. It is scored alone, with both
       tables at their simulated input slews and the driver at the Liberty
       capacitance of what it drives, and chained, with the receiver's
       tables at the slew that the driver's table gives. The choice is made
       on the chained delay.
     - Built. The chained columns of ``reports/stage.csv``;
       ``tests/test_stage.py::test_alone_and_chained_take_the_simulated_and_the_table_slew``
       against a table worked by hand.
   * - DR31
     - OpenSTA takes the slowest ``when`` arc where no case analysis is set,
       while the deck runs the state that its vector sets, so a path
       through a side-state arc compared a state that was not simulated
       (Design review of the etlow plan, case DR31).
     - serious
     - ``etlow paths`` gives the side inputs that the deck holds to OpenSTA
       as ``set_case_analysis``, and the gate compares that figure. The
       path without case analysis is reported beside it.
     - Built. ``tests/test_paths.py::test_side_state_arc_timed_with_and_without_case_analysis``
       times an A21OI B1 stage in its three side states: with case analysis
       the state with both A inputs low is the fastest rise, and without it
       every state takes the slowest. In ``reports/paths.md`` the chain,
       which runs B1 in each of its three states, differs by up to 3.1
       points between the two figures (``ss_n40C_0v72``, falling output,
       +3.73 % with case analysis and +6.86 % without). Case analysis
       selects the state's delay only: OpenSTA 3.1.0 takes an output's
       slew over every side-state group, so a stage after an A21OI B1 in
       its fastest state sees the slowest state's slew (``doc/paths.md``).
   * - DR32
     - A tighter ``max_capacitance`` was an allowed fix for a path miss,
       but ``abc -liberty`` neither buffers nor sizes against it, so the
       mapped netlist and OpenSTA's extrapolated delay would stay as they
       were (Design review of the etlow plan, case DR32).
     - serious
     - Every mapped design is made legal with ``repair_design`` on an
       abstract LEF of our cells, and OpenSTA's ``report_check_types
       -max_capacitance -max_slew -violators`` on our own wires must then
       print nothing. A violator that remains fails the run with its pin
       and figure. A hand-made design is checked the same way and is not
       repaired.
     - Built. ``tests/test_legal.py`` repairs a mapped 4:1 multiplexer of
       4-bit words that violates both limits and reads the check report,
       and ``tests/test_paths.py::test_design_past_max_capacitance_fails``
       refuses a hand-made design past the limits. In CI every run of
       ``etlow paths`` checks its designs.
   * - DR33
     - The stage check had no stated bound, so read per stage it would fail
       every landing and read as a median it could not fail (Design review
       of the etlow plan, case DR33).
     - moderate
     - It is a goal and not a gate. A driving arc under which a stage misses
       5 % or 2 ps, and a driver kind whose median chained error lies
       outside ±3 %, stand on the pending list under ``stage:``. CI fails on
       a rerun that differs from the committed rows, a missing row or a stale
       ``stage:`` row.
     - Built. ``etlow stage --compare reports/stage.csv --pending
       signoff/pending`` in CI at ``near``; ``tests/test_stage.py`` holds
       stages just past and just within each goal on both sides, the median
       goal on both sides and the pending rows.
   * - DR34
     - CI was 30.6 minutes on 2 cores before the stage check over every
       driver kind, the paths, LVF and the comparison, which would take it
       past 60 (Design review of the etlow plan, case DR34).
     - moderate
     - The plan's last budget step is taken: CI rebuilds a fixed sample of
       cells at ``near`` (``etlow_inv_1``, ``etlow_buf_1``, ``etlow_nand2_1``,
       ``etlow_a21oi_1`` and ``etlow_mux2_1``, the fewest that Yosys's ``abc``
       maps with and that hold every kind of side state) on the whole
       library's slew index, written as its
       own committed library ``lib/sample/etlow_tt_025C_0v80.lib``, and runs
       the stage check over every driver kind on the committed ``near``
       library.
     - ``.ci/run`` and the ``[[rebuilt]]`` entry of ``signoff/etlow.toml``.
       The stage times of a CI run on 2 cores are in the closing note of the
       issue that made the change.
   * - DR35
     - Five of fourteen small designs written apart from the project could
       not be timed at one or more corners. ``repair_design`` left its own
       buffers at 21.3 to 31.7 fF against 20 fF, because our SPEF adds
       1.72 fF of wire for every load pin and its estimate from placement
       does not. A design whose output equals an input maps to an
       ``assign``, which stopped the run, and one failing design stopped the
       whole command (Design review of the etlow plan, case DR35).
     - serious
     - ``repair_design`` reads a copy of the library whose input
       capacitances include each pin's wire, with the wire of each output in
       its load and no parasitics of its own, in three passes, at a margin of
       0, then 5, then 10 %. A cell whose input with its wire lies above the
       ``max_capacitance`` of every other cell (``etlow_inv_4`` at ``nom``
       and ``mid``) is left out of the mapping and the repair. An output
       equal to another net gets a buffer (``insbuf``), one held at a
       constant keeps its ``assign`` and is reported, and every design and
       corner runs, failures named at the end with a non-zero exit.
     - ``tests/cases/paths/fanout.v`` (one select into eight MUX2 selects and
       sixteen AND gates), which the code before the repair left illegal at
       ``tt_025C_1v80`` and ``tt_025C_1v20``, which CI makes legal whole at
       ``tt_025C_1v20`` and times at three of its outputs (``--output``), and
       whose 48 paths at all ten corners are in ``reports/paths.md``;
       ``tests/cases/paths/passthrough.v``;
       ``tests/cases/paths/failing.toml`` in
       ``tests/test_paths.py::test_a_failing_design_between_two_good_ones_is_named_and_the_others_run``;
       ``tests/test_legal.py::test_a_second_pass_splits_what_the_first_left_on_eight_select_inputs``
       with one pass and with two.
   * - DR36
     - Below 1.8 V the ss libraries are not the slowest. ``etlow_nor3_1`` A
       to a rising Y at -40 C and 0.72 V gives 78 ns at ss and 194 ns at sf,
       and the corner study lists the ss libraries at ``near`` a median 50 %
       short of the factorial worst (Design review of the etlow plan, case
       DR36).
     - serious
     - sf and fs libraries at the slow and the fast voltage of ``near``, at
       both temperatures, in the lock. Setup is signed off over the slow set
       and hold over the fast set, each measured against the factorial from
       the written libraries' own tables. A cell that one library of a set
       leaves out makes that set unmeasured on the cell's arcs, which stand on
       the list; ``etlow_fs_125C_0v72`` leaves out five cells. ``mid`` and
       ``nom`` stand under ``plan:skewed_mid_nom``.
     - ``signoff run signoff/etlow.toml`` over the eight skewed corners; the
       sets in ``reports/corners.md`` and ``tests/test_corners.py`` (the pick
       in both orders, a missing library, a library short of its corner, a
       cell left out of one library, a missing or garbled summary), with the
       planted fault ``set_pick_swapped``;
       ``tests/test_skewed.py::test_a_skewed_arc_agrees_with_a_second_simulation_at_its_own_process``
       and ``::test_the_second_simulation_tells_sf_from_fs``;
       ``tests/test_near_sets.py`` on ``near_sets_mux.v`` and, as a listed
       miss while five cells are left out, ``near_sets.v``; the paths at four skewed corners in
       ``reports/paths.md`` and at ``sf_n40C_0v72`` in CI.
   * - DR37
     - Every library pilot started from a stop time that scales with the
       supply only, and at sf, -40 C and 0.72 V the slowest points at the
       smallest load need more than the 220 ns of three growths (Design
       review of the etlow plan, case DR37).
     - serious
     - At sf and fs every pilot of a library, of its edge measurement and of
       its Monte Carlo starts from the corner study's slow guess. The ss
       libraries keep the guess from the supply, because the slow guess is
       read from them.
     - ``tests/test_skewed.py::test_a_pilot_past_the_growths_of_the_supply_guess_crosses_from_the_slow_guess``:
       ``etlow_a21oi_1`` A2 rise at ``sf_n40C_0v72`` needs 335 ns at the
       smallest load, crosses from the slow guess and does not cross from the
       supply's own; the cold build of ``sf_n40C_0v72``.
   * - DR39
     - A cell left out of a library would be studied on a ramp without a
       word, because the pilot took an input without a measured edge as a
       ramp and the Monte Carlo and corner pilots read the edges of the
       written cells only (Design review of the etlow plan, case DR39).
     - serious
     - The Monte Carlo and the corner study take each input's edge through
       the committed edge rows, from the waveforms that the library holds for
       every measured input, written or left out. A pilot with measured edges
       that lacks an input's edge fails; only a library that declares no
       measured edge, as the twins' does, takes the ramp.
     - ``tests/test_edges.py::test_a_cell_left_out_of_a_library_keeps_its_measured_edges``,
       ``::test_a_pilot_refuses_an_input_without_its_measured_edge`` and the
       cases of missing rows and waveforms. Not built: the paths and the stage
       check on a library with a cell left out, with ``plan:lvf``.
   * - DR41
     - Twenty-four skewed libraries were planned in one step, while an edge
       run at cold sf or fs took 24 s against 0.7 s (Design review of the
       etlow plan, case DR41).
     - serious
     - ``near`` first, after one cold sf library was timed alone; ``mid`` and
       ``nom`` as their own step.
     - The build of ``sf_n40C_0v72`` alone took 41,072 CPU s (11.4 CPU h,
       2 h 16 min at six jobs), of which the edge measurement took 53 min of
       wall time. Six of the other seven took 31,169 CPU s together, from
       2,120 s (``fs_n40C_0v88``) to 14,209 s (``sf_n40C_0v88``).
       ``fs_125C_0v72`` ran twice: a first run at two jobs stopped with its
       session after 2 h 55 min of wall time without a CPU figure, and the
       rerun, which took the first run's decks from the cache, took
       1,388 CPU s. All are CPU times of the commands (``/usr/bin/time``).
   * - Docs
     - The documents told of setup alone at ``mid`` and ``nom``, and said
       that every library maps a design, though ABC refuses
       ``etlow_fs_125C_0v72``.
     - moderate
     - Both are stated, with figures from ``reports/corners.md``.
     - ``plan:skewed_mid_nom``; ``test:mapping:fs_125C_0v72``.

Keys refused on the pending list
--------------------------------

``python -m etlow.pending`` prints the list and exits 1 when a row names an
accuracy gate, 2 when the file is missing or garbled, and 0 otherwise. A key
names an accuracy gate when it contains one of these words, in any case:

.. list-table::
   :header-rows: 1

   * - Gate
     - Words in the key
   * - Kit median of the twins (signoff check ``reference``)
     - ``reference``
   * - Unseen points
     - ``unseen``
   * - Timed paths
     - ``paths``, ``timed_path``
   * - LVF sigma of a written cell
     - ``lvf``

A key of the bare form ``plan:PART``, where PART holds only letters, digits
and underscores, names a part of the plan that is not built. Such a part has
no measurement that could miss, so ``plan:lvf`` may stand on the list. A ``plan:`` key that carries anything more, such as a cell
or corner after a slash or colon, is judged like every other key.

Second review
-------------

A second review of the plan reached us as an issue with four cases. Each was
run at one point where a run could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 25 30

   * - Case
     - What was run or read
     - Outcome
     - Covered by
   * - 1
     - Libraries exist at tt and 25 C only. The pilot runs of
       ``etlow_inv_1`` (``liberty.pilot`` at commit 32eee32, now
       ``characterise.pilot``, 1 ps input,
       0.5 fF and 20 fF) gave a rising output
       delay of 111 ps and 851 ps at ``tt_025C_0v80``, and 14.1 ns and 123 ns
       at ``ss_n40C_0v72``. The falling output went from 116 ps and 718 ps to
       935 ps and 7.1 ns. The slow corner is more than a hundred times slower
       on the rising edge, because the PMOS threshold at ss and -40 C lies
       well above 0.72 V.
     - Holds. Fixed for NLDM, and LVF is not built yet.
     - ``etlow lib --supply NAME --corner slow|fast`` writes ss at 10 % below
       and ff at 10 % above each supply point, at both -40 and 125 C (DR14),
       with the same refinement and unseen-point gate.
       ``signoff/etlow.toml`` judges all fifteen libraries. ``etlow corners``
       checks the library corners against the factorial search, and LVF at
       the corners stands under ``plan:lvf``.
   * - 2
     - One ``non_unate`` group for S of the MUX2 would hold two delays. In
       ``lib/etlow_tt_025C_0v80.lib`` as written at commit 32eee32, at the
       middle of the index, X rises
       after 1.16 ns when S rises with A0 = 0 and A1 = 1, and after 1.95 ns
       when S falls with A0 = 1 and A1 = 0.
     - Holds. Fixed.
     - S is written as a ``positive_unate`` group ``when "!A0&A1"`` and a
       ``negative_unate`` group ``when "A0&!A1"``, each with its own tables
       and gated at unseen points, plus one default group of each sense. No
       merged group is written. ``tests/test_characterise.py::test_arcs_of_mux_select_split_by_sense``
       and ``signoff run signoff/etlow.toml`` (arcs).
   * - 3
     - A single 200-sample reference cannot rank the samplers. Read against
       the plan, because no sampler is built.
     - Not built yet.
     - ``plan:compare`` carries the rule of at least 30 seeds for each
       sampler and sample count against a reference of several thousand
       samples.
   * - 4
     - CI checks LVF for one inverter only, and the unseen-point gate only
       at ``near``. With the corner, Monte Carlo and bootstrap stages CI
       again regenerates only ``near`` and the twins, so the fresh
       unseen-point runs in CI cover those two. Every other library is held
       to the unseen-point summary written with it by
       ``tests/test_characterise.py::test_committed_libraries_pass_the_unseen_gate``.
       LVF is not built.
     - Fresh unseen-point runs in CI at ``near`` only, as the plan's budget rule prescribes. LVF not built yet.
     - ``plan:lvf`` carries the rule that CI compares every written LVF
       entry with committed reference sigmas that carry their netlist and
       model digests.
