Design review table
===================

Each finding of the design review of the architecture has a row here, with the case that failed, its severity, what we did and the test or run that covers it. Findings whose part is not built yet name their row in signoff/pending. A second review of the plan (cases C1 to C6) follows in its own table.

Findings R1 to R16
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - The OpenRCX coupling tables end at 2.52 um with a zero-coupling row, so S = 2.4 um would read Metal2 coupling 67% low.
     - serious
     - Spacing ends at 2.1 um, and the settings loader refuses a spacing above it. R and C come from our own field solution of the ITF cross-section.
     - tests/test_interconnect_settings.py (a spacing of 2.101 um refused, 2.099 um read)
   * - R2
     - The cache key missed the point's alter values and the OSDI files, so a 50 pF point could hit a 0.1 pF entry.
     - blocker
     - The key holds the filled deck, the alter commands, the stop time, every file the deck reaches through .include and .lib (followed recursively), the .spiceinit text, every OSDI file it loads, the ngspice version, the options and the maximum step. It also holds the source of the measurement code and its settings (case C4).
     - tests/test_cache.py, one test per ingredient
   * - R3
     - Copying the shipped header unchanged wrote 3.3 V and 25 C into every corner.
     - serious
     - Only units, thresholds and derating are read from the shipped header. Library name, operating_conditions, nom_voltage, nom_temperature, voltage_map and the voltage groups come from config/corners.toml.
     - tests/test_writer.py (a 1.8 V corner writes voltage_map (iovdd, 1.8)); signoff liberty at typ_1p2V_1p8V_25C
   * - R4
     - The current limit was density times width, and a signal wire's plain average current is zero.
     - serious
     - config/limits.toml holds the rows of the process specification's section 2.15 with their width ranges, and the loader picks the fixed current of a narrow line or the current per width above it by the line's width, refusing a width outside every range. The criterion is the charge that each one-way branch carries per period times the toggle rate, not a wire's plain average.
     - tests/test_current_rules.py (each range edge on both sides); tests/test_current_sim.py (average against C V f)
   * - R5
     - The p2c load axis ended at 200 fF, four times below p2c's own max_capacitance.
     - serious
     - The writer refuses a load axis that ends below 1.25 times the pin's max_capacitance. Until the limits stage writes max_capacitance, every board-load axis ends at 20 pF, and the p2c axis of sg13g2_IOPadInOut4mA runs from 1 fF to 3 pF, 3.7 times the kit's 0.81 pF (config/grids.toml says why).
     - tests/test_writer.py, just below and at the bound; every committed table ends at least 1.25 times past its pin's max_capacitance, because the writer wrote them
   * - R6
     - A relative refinement bound cannot settle where a delay crosses zero.
     - minor
     - Refinement adds a midpoint where linear interpolation misses the simulated midpoint by more than 2% or 1 ps, whichever is larger.
     - tests/test_tables.py, cases just past and just inside the bound, and a table that crosses zero
   * - R7
     - libngspice kept every run's vectors, 8.9 MB a pad run, and the workers would run out of memory.
     - blocker
     - Decks save only the measured nodes, every point ends with destroy all, and a circuit is removed with remcirc before the next is loaded.
     - tests/test_simulation.py holds a worker's resident memory within 10% over 50 runs
   * - R8
     - Two faults reached their checks only through a rebuild that re-simulated and crashed.
     - blocker
     - No fault build re-simulates. The pre-driver fault remakes the netlist view only. The enable-sense fault rewrites one cell's Liberty from its tables (make relib) and merges it with the committed files. The other faults wait for their parts.
     - signoff faults (predriver_length, predriver_length_viewcheck, enable_sense, current_unit, coupling_to_ground)
   * - R9
     - The full library is about 4,100 transients, not 2,500.
     - serious
     - The budget is measured per CI stage on each change. The library is committed in lib/, and CI rebuilds the fixed sample of finding R18 from the kit, merges the committed files and runs signoff on the merged libraries.
     - stage times in each closing note; signoff rebuilt
   * - R10
     - CI had no chart sample and no time for the faults.
     - serious
     - CI runs the held-out points of sg13g2_inv_1 and sg13g2_buf_16 inside their claimed windows and the playback points, beside the tests. No fault re-simulates a table or a sweep; the coupling fault runs the playback's fixed points only.
     - stages heldout and playback of CI; signoff faults (coupling_to_ground)
   * - R11
     - A crosstalk peak moved by 2.25% of vdd between a 10 ps and a 200 ps step.
     - minor
     - Each arc run takes its maximum step from the fastest output edge expected at its load, and the step is part of the cache key. Halving it moved no delay or slew by more than 0.08%. A coupled-line run takes its step from the fastest edge of its own drivers and lines, and make segments halves it at 50 um and 5 mm on both layers, where every figure must stay within 0.5% or its floor.
     - reports/step_convergence.md (scripts/step_convergence.py); reports/segments.md (make segments); tests/test_lines.py (the step bound and its floors)
   * - R12
     - The ring oscillators measure a whole stage, not a wire.
     - serious
     - Not built yet.
     - pending row project:charts:ring_oscillators
   * - R13
     - The OpenRCX magic rules give 3.9 times the patterns file's coupling and half the ITF's resistance.
     - blocker
     - R per um is the ITF's RPSQ over the drawn width (0.44 ohm/um), and ground and coupling capacitance per um come from a P2 field solution of the ITF cross-section with scikit-fem. The Metal2 coupling at 0.21 um is 0.1234 fF/um, 4.9% above the patterns file's 0.1176 fF/um, and the LEF's RPERSQ is reported beside the ITF's.
     - make wirecheck in CI (plate, half mesh, twice the side distance, patterns file); reports/wire_rc.md; tests/test_field.py
   * - R14
     - The mA-as-A fault escaped because the current criterion never binds.
     - serious
     - The converted limits are held against rows typed from section 2.15 (make limitscheck), and the current-limited load of every branch is found and checked by a batch deck at that load, whether it binds or not. It binds nowhere at either typical corner.
     - make limitscheck and make currentchecks in CI; signoff's faults check on current_unit
   * - R15
     - Neither fitted law met its bound over the whole length and spacing range.
     - serious
     - The thesis law and the delay law are claimed only in the length window that their fit allows, and the saturating law only where it holds over the whole grid. A driver and layer with no claim stands on the pending list with its miss.
     - tests/test_laws.py; charts/laws.csv; pending rows project:charts:law:DRIVER/LAYER/LAW
   * - R16
     - The coupling fault crashed the fit before any check ran.
     - serious
     - The coupling fault has no build and runs no fit: its command is make playback, which runs the patched deck afresh against the committed laws and their committed run. The two-pole check is not built.
     - signoff faults (coupling_to_ground); pending row project:charts:two_pole

Findings R17 to R21
-------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R17
     - At the reduced supply the transition limit is set by the pad's own edge.
     - serious
     - The report gives each pin's own transition at 0.01 pF and the change over 5% of load at its limit, and marks a pin below 1 ps as limited by its own edge. A pin that fails at 0.01 pF gets no max_capacitance and stands on the pending list. sg13g2_IOPadOut30mA at 1.8 V is so marked (0.1108 pF, 0.2 ps).
     - reports/load_limits.md; tests/test_limits.py (the 1 ps mark on both sides, a pin failing at 0.01 pF); make fresh in CI
   * - R18
     - The CI sample and kit comparison were three times their budget.
     - serious
     - All six cells are committed at both typical corners in lib/. CI rebuilds sg13g2_IOPadInOut4mA at the nominal corner and sg13g2_IOPadOut16mA at the reduced supply, merges the committed files of every cell, and its kit comparison interpolates the committed tables at the kit's index points, simulating only the points outside our axes (make kitcompare-committed). make kitcompare simulates every kit point for the committed report.
     - signoff rebuilt; tests/test_kit_tables.py (interpolated and simulated points); stage times in each closing note
   * - R19
     - The longest-route bracket came from a law fitted with other aggressors.
     - serious
     - No law enters a route. Every route runs its own ladder of direct transients with both aggressors driven by sg13g2_buf_16, from 5 um to 5 mm, and each criterion is bisected on direct runs below its first failing length. A route failing at 5 um is written as below 5 um with the least spacing of its victim and layer that passes there, and one with no such spacing also stands on signoff/pending.
     - tests/test_routes.py (a peak between ladder points, a route below the first length, the least passing spacing in both orders); make routecheck in CI
   * - R20
     - The mA-as-A fault could not fail the limiting-current check.
     - minor
     - The [[fault]] entry current_unit has no build and names make limitscheck, which fails on the five mA rows.
     - signoff's faults check; tests/test_current_rules.py (the same fault by monkeypatch)
   * - R21
     - Peak and RMS currents had no second check.
     - minor
     - Peak, average and RMS of each branch and of the pad terminal are compared at each sample pin with a batch deck using .meas MAX, MIN, AVG and RMS, within 1% of the figure or 0.1% of its terminal's peak.
     - make currentchecks in CI; tests/test_current_sim.py

Findings R22 to R26
-------------------

The third round of the plan's review covered the interconnect charts. The sweeps and laws answer R22, R25 and R26 for the charts, and the longest routes answer R23 and R24 and the rest of R25 and R26.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R22
     - sg13g2_buf_16 got no crosstalk law, because its noise climbs in an S-shape in ln L and the best decade misses by 3.27% of vdd.
     - serious
     - The window is the widest run of at least three grid lengths whose joint fit misses no fit point by more than 1.5% of vdd, chosen on fit points alone. sg13g2_buf_16 has a law on Metal2 from 387.1 um to 1077.2 um. On Metal5 it has no window (best run 1.66%) and stands on the pending list by name with its miss. The saturating law is fitted beside it over the whole grid and claimed by the same rule on grid points, for 10 of the 20 drivers and layers. It misses by 2.15% and 2.04% of vdd for sg13g2_buf_16 (finding Q1), which stands on the pending list with both misses.
     - tests/test_laws.py (a fit point at 1.49% and 1.51% of vdd for each law, two lengths never a window, the widest run in both orders); the held-out check in CI, whose sample holds sg13g2_buf_16; pending rows project:charts:law:sg13g2_buf_16/Metal5/crosstalk and project:charts:law:sg13g2_buf_16/LAYER/saturating
   * - R23
     - Noise does not rise with length under strong aggressors, so a route search from 5 mm down wrote unsafe routes.
     - serious
     - The ladder runs up from 5 um by factors of two to 5 mm. Each noise direction's ladder is searched for its peak by golden section on ln L between the ladder neighbours of its largest value, and a ladder with more than one local maximum (steps under 0.05% of vdd count as flat) is an error naming the route. The noise bisection runs below the first failing length among the ladder and the search's own lengths up to the peak.
     - tests/test_routes.py (a made-up noise curve peaking at 1800 um above the margin with every ladder length passing, a curve with two maxima, the peak just past and just inside the margin); make routecheck runs every ladder length and both peaks of each at-least route
   * - R24
     - The route check failed on correct routes that end at the ladder.
     - serious
     - Each kind is checked on its own terms by make routecheck, with fresh uncached runs: a bracketed route passes every criterion at its length and its binding criterion fails 5% past it; an at-least route passes at every ladder length and at both noise peaks; a below route's binding criterion fails at 5 um and every criterion passes there at the spacing it names.
     - tests/test_routes.py (the runs of each kind, a figure just past and just inside its limit at each); make routecheck in CI
   * - R25
     - The route table had no budget row.
     - minor
     - reports/charts.md and reports/routes.md give the count, transients and analysis time of every run kind at each time step it used, and the wall time of make charts and make routes on 8 workers against the analysis time. The route table holds about 16,000 runs, not the plan's 6,000 (finding F2).
     - reports/charts.md; reports/routes.md; tests/test_charts.py (each run kind counted at its step)
   * - R26
     - The delay law saw only quiet neighbours, though at 0.21 um coupling is 95% of a Metal2 line's capacitance.
     - minor
     - The sweep runs delay with the neighbours quiet, switching with the victim and switching against it, and every chart shows the switching spread as a band around the quiet-neighbour points that the law describes. The route's slew criterion takes the worst of the quiet runs and the switching runs on both edges, with the switching aggressors aligned on the victim (finding F1).
     - tests/test_lines.py (the neighbours' inputs, the last crossing, and a switching run against a batch deck with .meas); the charts in charts/; tests/test_routes.py

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 52

   * - Id
     - Case
     - State
     - What we did
   * - C1
     - Longest routes assume aggressors no stronger than the victim's driver.
     - built
     - Every run of a route drives both aggressors with sg13g2_buf_16, the strongest charted driver, and charts/routes.csv names the aggressor of each route.
   * - C2
     - An error in the netlist view passes sign-off, because characterisation and signoff both use the view.
     - fixed
     - nadir_load/kit/viewcheck.py compares every generated view with the kit netlist subckt by subckt, device by device and parameter by parameter, and the diode models parameter by parameter. It fails on any difference except the antenna diodes' new names and zero transit time. It runs in CI (make viewcheck), and the planted pre-driver fault is also run against it (fault predriver_length_viewcheck).
   * - C3
     - CI cannot produce the reduced-supply library that the locked sign-off reads.
     - fixed
     - CI builds the three output cells afresh at both corners. The stage times are measured in each closing note. When more cells make this too slow for 60 minutes on 2 cores, the suggested split (committed per-cell files and a re-simulated sample) is the way out.
   * - C4
     - The cache key omits the measurement code, so corrected measurements return old figures.
     - fixed
     - The key holds the source of each measurement kind's code and its settings. tests/test_cache.py changes each.
   * - C5
     - The longest route is read from a fitted law that may err by 2% of vdd, or lie outside its window.
     - built
     - Each route length is bisected on direct transients from a ladder of the route's own runs, and no law enters it.
   * - C6
     - The current check runs at a load where the pad cannot reach the limit current.
     - built
     - A batch deck with .meas integrates each branch's current over a settled rise and a settled fall at that branch's own current-limited load and multiplies the charge by the toggle rate; it must read within 5% of the limit. It caught a linear fit extrapolated over a decade of load reading 10% to 12% low at 1.8 V, so the load is now found by secant steps on direct runs. make currentchecks in CI.

Review of the repairs after the load limits
-------------------------------------------

The repairs of the review of the load limits (the disable transition, the library's slew default, keys on content, the tables' inputs, the producer module, the limits checked before the first run, workers that end with their parent, progress within a pass, per-task logs and the load on each input-slew row) were written down as design choices before they were built. One reviewer with no part in them read the plan, the issue and the code at commit 7a62fed, and worked cases through each choice with OpenSTA 3.1.0 runs on the committed libraries and on copies patched to the proposed definitions, a ProcessPoolExecutor prototype and a scratch Makefile. No ngspice run was made for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - OpenSTA does not carry a bidirectional pad's driver slew onto the same cell's p2c, so a test that reads that p2c could not fail: with 1 pF and a second receiver at 3.3 V its p2c read 0.0319 ns rise and 0.1064 ns fall with either disable definition.
     - serious
     - The test reads the slew at the pad's driver vertex and at a second receiver's pad and p2c on the same net; the cell's own p2c is held to the board edge.
     - tests/test_pad_net.py
   * - F2
     - Giving the disable arc the enable edge's transition misleads on a net that a board resistor pulls, where the 0 to Z edge is the signal: 2.68 ns written against about 27 ns for 4.2 kohm and 2.97 pF.
     - serious
     - doc/method.rst says that the written disable transition is not the edge of a pulled net, and that such a net is timed by hand with 2.2 R (C + C_pad).
     - doc/method.rst, Three-state arcs
   * - F3
     - OpenSTA reads the three-state pads' tables at the external load plus the pad's own capacitance, 58 ps slow on sg13g2_IOPadTriOut16mA at 0.1 pF.
     - serious
     - Not fixed. An index shifted by the pad's own capacitance would make signoff's arcs check, which simulates the index as external load, miss. Its effect on the limits is held by F4's bound.
     - pending row project:liberty:three_state_pad_load
   * - F4
     - A library default of 1.2 ns put 8 unexpected slew violations per corner into the OpenSTA limit check, two of them on loads inside max_capacitance: the enable edge is slower than c2p to pad (1.2776 ns against 1.2654 ns), OpenSTA adds the pad's own capacitance (F3), and linear reading between 2.7 pF and 8 pF reaches 1.2 ns at 5.09 pF where the runs gave 5.146 pF.
     - serious
     - max_capacitance is the least over every combinational and enable arc; the written figure is held to the load at which the written tables, read as OpenSTA reads them, reach the rule; the OpenSTA check reads each output slew from the written tables and fails where a load inside the limit breaks the rule.
     - tests/test_limits.py (row crossing, the bound in both cases, two arcs in both orders); tests/test_sta_limits.py (default just inside and past, a driver slower than its port); make stalimits in CI
   * - F5
     - The bidirectional pad has its own max_transition as an input (3.5 ns), so OpenSTA never holds its driving side to 1.2 ns.
     - minor
     - Stated in doc/method.rst; the rule reaches that pin through max_capacitance.
     - doc/method.rst, Load limits
   * - F6
     - Make decides by file times, and every kit file carries the same 1970 date, so an edited model file left the Liberty up to date; a .d file naming a kit file or a view by absolute path stops make when the kit or the checkout moves.
     - blocker
     - Make reads stamps that a standard-library command rewrites, while the Makefile is read, only when the digest of an input changes; names are relative to the checkout or to the kit.
     - tests/test_inputs.py (make follows an edited model file reset to 1970, an unchanged kit leaves the stamp alone, a missing kit file stops make, make clean needs no kit)
   * - F7
     - The netlist view copies the kit netlist's text but its rule depended only on the generator.
     - serious
     - The view's rule depends on a stamp over the kit netlist, diodes.lib and the generator.
     - tests/test_inputs.py (make follows the kit netlist)
   * - F8
     - run_all split a pass into as many futures as workers, so the main process learnt of progress only near the end of a pass.
     - serious
     - A pass is one future per point, with the included files' digests kept per worker.
     - tests/test_pool.py (progress at each tenth, cached and run counts, point order, includes read once per worker)
   * - F9
     - PR_SET_PDEATHSIG fires when the thread that started a worker ends, and the in-process runs of the tests share the initializer.
     - minor
     - The parent check lives in the pool's initializer alone, and a pool started off the main thread is refused.
     - tests/test_pool.py (workers end with their parent, pool refused off the main thread)
   * - F10
     - The row first proposed for the direct check, sg13g2_IOPadOut30mA at 1.8 V, rises 8.4 ps over 0.1 pF to 0.3 pF, so 1 ps of table error moves its read load by 20%.
     - serious
     - Each read load carries the row's slope; the direct check runs sg13g2_IOPadOut16mA at 1.8 V (2.3 fF per ps).
     - tests/test_limit_sim.py; reports/load_limits.md
   * - F11
     - A log truncated once per build is lost between CI's make stages, which are separate builds, and two processes of one build can race on it.
     - minor
     - Each process names its log after its task (cell-CORNER-CELL or the program) and starts it afresh; runs in the main process use build/run/local.
     - tests/test_pool.py (logs named after the label, the same label afresh, another label left alone)
   * - F12
     - After this review: doc/method.rst gave the disable pull only at 3.3 V; runs with it fell up to 29% short of the 1.8 V tables, made with 2.98 and 10.4 kohm.
     - serious
     - The 1.8 V pulls are written.
     - doc/method.rst

The reviewer found no case in which the content-keyed cache lets two different simulations share a key, and no path from the producer module to the Liberty writer.

Review of the wire cross-section and the coupled-line runs
-----------------------------------------------------------

The choices of the charts' first part that the plan leaves open (the ITF reader's rules, the mesh and the charge sum of the field solution, the settings file, the deck's line text, the quiet levels, the settle, window and step rules of the two line kinds, the segment rule, the transfer curve and the first chart) were written down before they were built. One reviewer with no part in them read the plan, the issue and the note, wrote its own ITF reader and P2 solver with scikit-fem to the note, and ran batch ngspice decks of three coupled Metal2 lines with the kit's sg13g2_stdcell drivers at mos_tt, 1.2 V and 25 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - Every line got the victim's ground capacitance, though an outer line's is 0.0381 fF/um against the victim's 0.0175 on Metal2 at 0.21 um. With sg13g2_inv_1 on all three lines the noise at 1077 um read 47.2% of vdd rising against 39.4% with each line's own value.
     - serious
     - Each line takes its own ground capacitance, a row sum of the Maxwell matrix, and the outer lines are coupled to each other across the victim. The outer values are in the report and in the mesh and side checks.
     - tests/test_lines.py (each line's totals); reports/wire_rc.md; make wirecheck in CI
   * - W2
     - A batch .meas deck run on the same netlist cannot see a coupling capacitor on the wrong node, a missing end half or ground and coupling swapped.
     - serious
     - Every filled deck is audited before it runs: each line a chain of its segments, every capacitor to ground or between nodes of the same index on two lines, and each line's resistance, ground and coupling totals within a part in a million of the per-um figures times the length. The batch comparison stands beside it.
     - tests/test_lines.py (audit: a coupling tied to ground, on the next node, doubled, its end halves written whole, a resistor skipping a node or missing)
   * - W3
     - The time step study had no bound and no chosen point. At 50 um with sg13g2_buf_16 aggressors the peak fell from 51.28% of vdd at a 0.5 ps step to 48.37% at 20 ps, while at 1077 um no step moved it by 0.1%.
     - serious
     - make segments halves every run's step at 50 um and 5 mm on both layers with sg13g2_inv_1, sg13g2_buf_16 and the mixed pair, and fails where a figure moves by more than 0.5% or its floor.
     - reports/segments.md; tests/test_lines.py (the bound and each floor just inside and just past)
   * - W4
     - The fastest edge that sets the step was not defined for a run with different victim and aggressor drivers.
     - minor
     - A crosstalk run takes its step from the aggressors' drive and line and its window from the slower of the two drivers; a delay run takes both from the victim's. The edge includes the 25 ps input ramp, so it is never faster than the ramp.
     - reports/segments.md (the mixed pair at 50 um)
   * - W5
     - An sg13g2_inv_1 line delay at 50 um is 0.226 ps, so a relative bound on it is ill-posed.
     - minor
     - The step bound is 0.5% or 0.1 ps for times and 0.5% or 2 mV for the peak. A run whose far end has not settled within 2% of its rail is extended before any crossing is read.
     - tests/test_lines.py (the floors)
   * - W6
     - Delay with switching neighbours, which the plan asks for, is missing from the delay kind.
     - minor
     - The delay kind runs the neighbours quiet, switching with the victim and switching against it, and the sweep charts all three.
     - tests/test_lines.py (the neighbours' inputs, the last crossing, a switching run against a batch deck)
   * - W7
     - Read once, the repeated oxTopMetal2 leaves TopMetal2 standing out into nitTop and the air; read twice, the dielectric ends at its top. The Metal5 ground capacitance moves by up to 1.09%.
     - minor
     - The plan reads the pair once, and the charts do. The report solves both readings and gives the change of every charted value.
     - reports/wire_rc.md (the repeated dielectric)
   * - W8
     - The note did not say which ITF attributes are names, and missed several errors.
     - minor
     - LAYER_TYPE, FROM and TO are read as names and every other attribute as a number. The reader refuses ER below 1, a top layer that is not a dielectric, a conductor with no dielectric just above it or none below, and a layer the stack lacks.
     - tests/test_itf.py
   * - W9
     - The plate is exact in P2, so its 1% bound catches only gross faults, and the 0.21 um rows of Metal 2 OVER 1 and Metal 5 OVER 0 lie within 0.5% of Metal 2 OVER 0, so a wrong table would pass.
     - minor
     - The plan's bounds stay. The tests hold the plate to the hand value 0.016609 fF/um^2 within 1e-4, pin the patterns row to 0.117597 fF/um and its table by a test file with two tables, and hold the Maxwell matrix symmetric.
     - tests/test_field.py
   * - W10
     - Two spacings and four lengths did not follow their stated log steps, and the segment count stood in the settings with no run behind it.
     - minor
     - The grid was corrected and is tested against its steps. The count is 20 on both layers from make segments, the first count whose figures move by less than 0.5% when doubled (at most 0.077%). The reviewer's advice to take the finer count of the pair was not followed, because the plan's rule names the first count, and its own error is about 0.1%.
     - tests/test_interconnect_settings.py; reports/segments.md

Review of the one schedule
--------------------------

The choices of the one schedule that the plan leaves open (an executor of our own in place of the process pool, flows as threads, the rank of a call, worker replacement, the make rule that lists stale cells, and the benchmark) were written down before they were built. One reviewer with no part in them read the note, the issue and the code of pool, produce, tables, capacitance, transition, currents, the Makefile and CI at commit 39a190d, and ran small probes with one libngspice session on the sg13g2_IOPadOut4mA arc and pin capacitance decks and with Python 3.13 futures and threads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A worker that lives for the whole build loads a deck more slowly with every deck it has loaded, though remcirc leaves one circuit: 0.65 s a load over the first 20 loads, 2.6 s over loads 41 to 60 and 7.2 s over loads 101 to 120, with memory growing by about 0.08 MB a load. Until now a pool lived for one pass, so a worker loaded one or two decks.
     - blocker
     - Each worker reports each deck load, and the pool replaces a worker after 16 loads as a planned replacement that is not a death. Among the calls of the best rank, an idle worker takes one on the deck it already holds.
     - tests/test_schedule.py (a worker takes its own deck first; a worker is retired after its loads); the count of retired workers in reports/benchmark.md
   * - S2
     - Ctrl-C reaches the workers too, which share the process group. The dispatcher would replace them and queue their calls again while the main thread shut down. A flow that cancelled its future while the dispatcher was taking it would make set_result raise InvalidStateError and end the dispatcher, after which every flow waits for ever.
     - blocker
     - Workers ignore SIGINT and the parent alone stops them. The dispatcher sends a call only after set_running_or_notify_cancel, fails every outstanding future when its loop raises or the pool is killed, and reads a worker's answers before it handles the worker's death. The flows run in daemon threads.
     - tests/test_schedule.py (an interrupted build leaves no worker; a flow's failure leaves the others)
   * - S3
     - A worker that died inside a limit search, after it had stored five points, took their counts with it, since counts travelled with the call's answer. The rerun found them in the cache, so the summary showed five points fewer than new cache entries, and a second death named the search but not the point.
     - major
     - The worker reports each point as it starts it and each point's counts as it ends, so the counts add up to the cache, and WorkerDied names the last point the worker started.
     - tests/test_schedule.py (counts add up to the cache across a death; the second death names the point)
   * - S4
     - The rank counted the calls made by each thread, and the threads of together() inherited neither it nor the run kind, so a cell's limit searches and current steps would queue behind every other cell's first pass and run alone at the end.
     - major
     - The rank is set by the step, not counted: the first pass of a table is bulk, and every later pass, the capacitance, the limit searches and the current steps go ahead of it. Within each class the calls of the cell started first go first, and the cells with a current search start first, the input pads last. together() threads take the flow's label, step, rank and order. A bisection still runs inside one worker, step after step, as a single call, so its next step starts as soon as the last ends, on the deck that the worker holds.
     - tests/test_schedule.py (a chain call goes ahead of queued bulk calls; the first listed flow goes first; together() keeps the flow); tests/test_produce.py (the longest chains start first); reports/benchmark.md
   * - S5
     - A request file left by an interrupted make could add cells, two goals under make -j could share it, a make -n lib could run the build if the sub-make and the build shared a line, and fresh and currentchecks could build the sample cells alone while the schedule built them.
     - major
     - Each goal has its own request file, emptied before its sub-make. The sub-make, the build and the merge are separate recipe lines. fresh and currentchecks depend on rebuild-sample. cli build refuses a cell named twice.
     - tests/test_schedule.py (make lists only stale cells; a dry run of make lib builds nothing)
   * - S6
     - The AC check ended a cell with SystemExit, which a flow's handler for Exception would not catch, so the cell would be lost with no name and exit 0.
     - major
     - The check raises a project error, and a flow keeps any exception that ends it. cli build names every failed cell and exits 2.
     - tests/test_capacitance.py (the AC check just past); tests/test_schedule.py (a failed flow leaves the others)
   * - S7
     - Progress lines written with print from several threads could mix, the line of midpoints still missing did not name the corner, and the ngspice log label was one for the whole process.
     - minor
     - Every progress line is written whole under a lock, the missing-midpoint line names the corner, and each call carries its flow's label, so each cell's ngspice messages go to build/run/wN/cell-CORNER-CELL.log.
     - tests/test_pool.py (logs named after the label)
   * - S8
     - A byte comparison made on a warm cache proves nothing of the scheduler, and the benchmark's build folder did not reach the tables and Liberty paths, so it could overwrite build/lib.
     - minor
     - The benchmark empties build/bench and writes its tables and Liberty there, and refuses build itself. Its report compares every cell file with lib/ byte for byte.
     - tests/test_bench.py; reports/benchmark.md
   * - S9
     - A run_all outside a schedule would start NADIR_JOBS workers for one point.
     - minor
     - Workers start only as calls wait for them, up to the count.
     - tests/test_schedule.py (a small call starts one worker)

Review of the sweeps and laws
-----------------------------

The choices of the sweeps and laws that the plan leaves open (what the sweep runs, the last crossing beside switching neighbours, the figure that the crosstalk law fits, the window's tie-breaks, the delay law's figure and its C(S), the held-out points and their check, the laws file, the CI sample and the timing table) were written down before they were built. One reviewer with no part in them read the plan, the issue and the note, fitted the earlier sweep of sg13g2_inv_1 on Metal2, and ran about 400 batch ngspice runs of the coupled-line deck of its own, on sg13g2_inv_1, sg13g2_buf_1 and sg13g2_buf_16.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The delay law holds only at short lengths for weak drivers. The quiet neighbours are held by the victim's own driver, so they move and the coupling is only partly charged, and a law tied to the total C(S) cannot follow that across spacings. On sg13g2_inv_1 on Metal2 the delay added per fF of line runs from 2.71 ps/fF at 0.21 um to 3.16 ps/fF at 2.1 um (rise), and the window is 50 um to 232.1 um. With sg13g2_buf_16 holding the neighbours, the quiet delay at 0.21 um and 5 mm is 12.6% to 15.2% longer.
     - serious
     - None in this part. The form is the plan's and is claimed only in the window its fit allows: 50 um to 232.1 um up to 50 um to 645.8 um for the twenty drivers and layers (charts/laws.csv). The reviewer's form with ground and coupling capacitance apart claimed 50 um to 5 mm for sg13g2_inv_1 on Metal2, at 0.80 and 0.92 of the bound. It changes the plan's law, so it is named in the closing note and not built. The longer delay beside strongly held neighbours belongs to the route's slew criterion, which runs with the route's own aggressors.
     - charts/laws.csv; tests/test_routes.py
   * - L2
     - Ten held-out points, one for each length interval at spacings taken in turn, could not test a window: no point lay at a window's end lengths at small spacing. On the reviewer's sweep of sg13g2_buf_16 on Metal2, a window written one grid length late passed the check, though inside it the law missed the middle point at 1391 um and 0.264 um by 3.65% of vdd and the grid point at 1797 um and 0.21 um by 9.73%.
     - serious
     - The held-out points are the middle of every grid cell, 9 lengths by 5 spacings, 45 for each driver and layer. make charts runs them all, and CI runs those inside the claimed windows of its sample drivers.
     - tests/test_laws.py (a window written one length late fails at the middles of 0.264 um and 0.419 um, and the ten-point list passes it); tests/test_charts.py (the sample runs the points inside claimed windows); the heldout stage of CI
   * - L3
     - The saturating law of the plan is missing.
     - serious
     - Built in the next part, with its own review (Q1 to Q3).
     - tests/test_laws.py; charts/laws.csv
   * - L4
     - The tie-break and the 1.5% rule are decided by margins the size of the simulation's own spread. sg13g2_inv_1 on Metal2 has two windows of five lengths 0.013% of vdd apart, and sg13g2_buf_16 on Metal2 passes at 1.487%, while 40 segments or half the step moved single figures by 0.006% to 0.012%.
     - minor
     - None. Both windows of a near tie meet the rule, and the held-out check holds whichever is chosen. laws.csv gives each law's worst fit miss over its bound, so the margin is plain.
     - tests/test_laws.py (equal widths in both orders)
   * - L5
     - laws.csv could not be read on its own. Crosstalk misses in % of vdd and delay misses as a share of the bound shared columns, k1 and k2 hid a factor of 1e-3, and C(S) was not in the file.
     - minor
     - Each miss is given over its bound and as a miss in mV or ps, with the bound named in its own column. The file's head states each form with its units, and charts/wire_c.csv gives C(S) at the grid spacings.
     - tests/test_laws.py (the round trip, a garbled or missing coefficient, a wrong unit)
   * - L6
     - The sweep is 11,760 runs, 18% over the plan's 10,000, before the held-out runs.
     - minor
     - The count and time of each run kind at its step are in reports/charts.md, with the wall time of the whole run, and the closing note holds them against the budget row.
     - reports/charts.md

Review of the saturating law
----------------------------

The choices of the saturating law that the plan leaves open (its coefficients, the fitted figure, the fit and its start, the claim and its window, the held-out runs in CI, the laws file and the report) were written down before they were built. One reviewer with no part in them read the plan, the issue and the note, and fitted the law to the sweeps of all twenty drivers and layers from the committed run, with the note's start and with 300 random starts for each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - The form cannot be claimed for strong drivers, so the chart sample's sg13g2_buf_16 gets no saturating law: the least-squares fit misses by 3.68% of vdd on Metal2 and 3.11% on Metal5, and the fit that makes the largest miss least still by 2.15% and 2.04%. Its noise rises asymmetrically in ln L, and its per-spacing knees are curved in ln S. The reviewer's form Vs / (1 + (L0 / L)^n)^m, with Vs, ln L0 and n quadratic in ln S and m linear, claimed all twenty, the worst at 1.02% of vdd.
     - serious
     - None in this part. The form is the plan's and the issue's. The law is charted with its miss where it is not claimed, and those drivers and layers stand on the pending list. The wider form changes the plan's law and is named in the closing note.
     - charts/laws.csv; pending rows project:charts:law:DRIVER/LAYER/saturating
   * - Q2
     - An unweighted least-squares fit does not serve a claim rule on the largest miss. It claimed 5 of 20, while the fit that makes the largest miss least claims 10, each of the five more passing the 2% held-out gate. sg13g2_inv_2 on Metal5 was refused by 0.063 mV.
     - serious
     - Least squares starts the fit, and SLSQP then makes the largest miss at any grid point least, keeping the least-squares answer where it finds nothing smaller. The claim is still decided on grid points alone, and the held-out gate still guards it.
     - tests/test_laws.py (the largest miss made least; a start with no miss kept); the held-out check
   * - Q3
     - With no bounds, a fit from a poor start reported success on sg13g2_buf_16 with n = -19 at 0.21 um, a worst miss of 32% of vdd and noise falling with length; the claim rule would have charted it as unclaimed instead of failing.
     - minor
     - A fit whose n is not positive at an end spacing, or whose L0 lies more than a decade outside the grid's lengths, is an error naming the driver and layer.
     - tests/test_laws.py (n at zero and just below it at each end spacing, L0 just outside and just inside)

Review of the playback and the coupling fault
---------------------------------------------

The choices of the playback and of the planted coupling fault that the plan leaves open (the points, running them uncached, the bound, the failures, the coupling capacitors as instances of a template subcircuit so that the template alone can tie them to ground, and the CI stage) were written down before they were built. One reviewer with no part in them read the plan, the issue, the note and the code, and ran batch ngspice decks built from the project's deck code, with the coupling as written and tied to ground.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - A law's bound measures the fit's leftover miss, not how far the deck moved. For sg13g2_buf_16 on Metal5 the delay_fall law at 645.8 um and 0.21 um gives 91.19 ps against 87.45 ps from the deck (0.857 of its 4.37 ps bound). With the coupling tied to ground the run gives 95.40 ps, 9.1% slower, and still passes at 0.882.
     - serious
     - Each playback figure is also held to the committed run's figure at the same point (charts/playback.csv, written by make charts) within the larger of 0.5% and 0.5 mV or 0.05 ps, the tolerance of the batch-deck comparison in the tests. The law's bound stays, as the plan asks.
     - tests/test_playback.py (a figure just past the share and just past the floor); signoff's faults check with coupling_to_ground
   * - P2
     - Only crosstalk points catch the fault. Tied to ground, the noise peak is exactly 0 V (sg13g2_buf_16 on Metal2 at 387.1 um and 0.21 um: law 442 mV, deck 450 mV), while delay at 50 um moves by 0.1% to 0.2%. The note required no noise point.
     - serious
     - A playback list with no point of a crosstalk or saturating law is refused.
     - tests/test_playback.py (a list of delay points alone)
   * - P3
     - The sample was not fixed: it followed the windows of whatever laws.csv held, 56 runs on the committed file and 84 once saturating laws were claimed, and a law that lost its claim would drop its points without a word.
     - serious
     - The points are listed in config/interconnect.toml [playback]. A point whose law is missing, not claimed or does not hold at the point's length fails the playback, and make charts says so when a new fit moves a window off a listed point.
     - tests/test_playback.py (a point outside its window, an unclaimed law, a missing row, an unknown law); tests/test_interconnect_settings.py (bad points)
   * - P4
     - The audit skipped coupling instances it could not read: an extra ``xccextra victim_3 left_7 coupling`` with no value (ngspice then uses 1 fF), ``c = 1e-15`` and an added ``m=1`` all passed, and the subcircuit's body is never read, so ``{2*c}`` raised the noise at sg13g2_inv_1 on Metal2, 387.1 um and 2.1 um from 178 mV to 297 mV.
     - minor
     - Every instance row that names coupling must read ``xNAME NODE NODE coupling c=VALUE``, else the audit fails. A test holds the template's subcircuit to one capacitor between its two ports of value ``{c}``. The audit itself still leaves the body alone, because the planted fault changes only the body and the playback must be what catches it.
     - tests/test_lines.py (three unreadable instances; the template's subcircuit)

Review of the longest routes
----------------------------

The choices of the longest routes that the plan leaves open (the ladder's lengths, the aggressors of the slew and current runs, noise as one criterion for each direction, the count of maxima, the peak search, the bisection and its runs, the kinds, the current figure and its sense source, the core transition row, the files, the route check and the main command) were written down before they were built. One reviewer with no part in them read the plan, the issue and the note, and ran the ladders of all 120 routes with the project's deck code (10,560 runs), equal-aggressor ladders for sg13g2_inv_1 and sg13g2_inv_2, delay runs with the aggressors' inputs delayed, step halving at nine lengths and the transfer curve. It ran no peak search, bisection or current run, because the route code did not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - The switching runs were not the worst case for slew. With both aggressors' inputs switching at the victim's instant, sg13g2_buf_16 far ends settle before a weak victim's far end moves, so the run against it measures almost the quiet slew: sg13g2_inv_1 on Metal2 at 2.1 um and 5000 um rises in 1934.3 ps quiet and 1947.4 ps against, while equal aggressors give 2332.3 ps. With the aggressors' inputs 1.0 ns later, at 4200 um the same victim rises in 2598.9 ps, past the 2507.4 ps limit, in a route that the note would write as at least 5 mm. Later still, the last-crossing rule counts a glitch on the settled victim as slew (2884 ps at 2560 um with a 2.5 ns delay and an unchanged 50% delay).
     - serious
     - Partly fixed. The switching runs of a route are aligned: the aggressors' inputs are delayed (or the victim's, where the skew is negative) so that their far ends cross 50% when the victim's far end does in its quiet run at the same length, from the victim's quiet stage delay and the aggressors' delay in the crosstalk run whose aggressors move the same way. At 5000 um this gives 2080.0 ps against 1947.4 ps with no skew. Other alignments are not searched, because past the victim's edge the measure grows without bound on glitches that the noise criterion judges, and near its middle it jumps by hundreds of picoseconds within 0.2 ns of skew. The reviewer's 1.0 ns case at 4200 um is not caught (1680.0 ps at the aligned skew of 842.5 ps) and stands on signoff/pending. Equal-driver aggressors are not run.
     - tests/test_routes.py (each switching run's prerequisites, the skew in both signs, the offsets kept on an extension, the aggressor delay of a made-up run); pending row project:charts:route_alignment
   * - F2
     - The route table is about 15,700 runs, 2.6 times the plan's row of about 6,000, and single-run calls on a freshly loaded deck cost 2.1 to 3.1 times their analysis time, so the table would take 24 to 29 min on 8 cores against the row's 20 min.
     - serious
     - The method is the plan's, so its count stands, and the benchmark on 8 cores is in reports/routes.md and the method. Loading each deck once and setting the line values by alter is the next charts issue. Dropping the delay runs at short lengths, where every slew is under 5% of the limit, would make the ladder depend on the figures it is meant to find, so it was not done.
     - reports/routes.md; pending row project:charts:route_budget where the benchmark misses the row
   * - F3
     - The note ran only the runs that failed at a bisection's failing end, on the grounds that each run's figure rises with length. 258 ladder steps show a run's slew falling with length (the switching run with the victim falls throughout, sg13g2_buf_4 on Metal2 at 0.21 um: 32.4 ps, 26.0 ps and 21.7 ps at 80, 160 and 320 um).
     - minor
     - Every bisection step runs every run of its criterion, so the bisection rests only on the criterion's worst figure rising with length.
     - tests/test_routes.py (a step between two ladder lengths holds all six delay runs when one alone fails)
   * - F4
     - The note gave 80 uA at 5 mm for the current, the quiet-neighbour case, while the criterion takes the run against the victim: (Cg + 4 Cc) L V f is 153 uA on Metal2 at 0.21 um.
     - minor
     - The method gives both figures. The test of the current against C V f states its bound, 2%, and holds both the quiet run and the run against the victim, which differ by a factor of about 1.9.
     - tests/test_routes.py (the current against a hand calculation)
   * - F5
     - A route below 5 um was written with a length of 5 um, a failing length, which a reader filtering on the column would take as allowed.
     - minor
     - A route below the ladder has an empty length, and its kind and the spacing it names say the rest. No route is below 5 um today, so that branch and its check run in the tests alone.
     - tests/test_routes.py (the round trip, a below route with a length refused)
   * - F6
     - Where a noise peak only just clears the margin, its failing window can be narrower than 5%, so the check 5% past a correct route could pass and fail it. On the one near-margin curve measured, that needs an excess of about 0.0025% of vdd.
     - minor
     - None. The issue sets the check at 5% past the route, and checking at the bisection's own failing end instead would only repeat the bisection. No route of the sample comes near it.
     - make routecheck (every bracketed route of the sample is run 5% past its length)

No fault was shown in the ladder's lengths, in noise as one criterion for each direction (sg13g2_inv_4 on Metal2 at 1.325 um fails only the high one), in the count of maxima (no route has two, and halving the step moves a peak by at most 0.005% of vdd, a tenth of the flat step), in the peak search (it finds 39.61% of vdd at 1810 um between ladder lengths that pass at 39.11% and 39.15%), in the core transition row or in the schedule.
