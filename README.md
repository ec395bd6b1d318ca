# nadir-load

nadir-load characterises the IHP SG13G2 pad cells (sg13g2_io) with its own ngspice runs and writes Liberty that a chip team can sign with, at the kit's nominal IO supply and at the reduced 1.8 V supply of a low-voltage pad ring. Every number in a written library comes from a transient that we ran on the kit's device models. The kit's shipped Liberty is read for its units and thresholds and for comparison only. It also charts the crosstalk and line delay of core nets driven by sg13g2_stdcell inverters and buffers, on wires whose R and C come from our own field solution of the kit's ITF stack.

The design is described in ../shared/architecture.md. The method, with the runs behind each figure, is in doc/method.rst, and the project's review table is doc/design_review.rst.

## Set-up on a fresh machine

The machine needs the ihp-sg13g2 kit in `$PDK_ROOT`, ngspice 45 with libngspice, OpenSTA (`sta`), Yosys and `signoff`. The Python side runs in a virtual environment that the Makefile makes from Debian's Python 3.13 (`/usr/bin/python3`), because InSpice 1.7 needs Python 3.12 or later and the `python3` first on PATH is the pyenv 3.11. The code sets `PDK=ihp-sg13g2` for every run, because the machine's default PDK is sky130A.

Build the libraries, the charts and the route table (the main job):

    make

Pass the tests:

    make test

`make` runs `make lib`, `make charts` and `make routes` in turn, each with its own progress lines, and ends with a list of where each result is. On 8 cores it takes about an hour and a half from an empty cache. `make lib` writes one file per cell and corner in build/lib/CORNER/CELL.lib and merges them into build/lib/CORNER/nadir_io_CORNER.lib. A cell can be rebuilt alone, for example `make build/lib/typ_1p2V_1p8V_25C/sg13g2_IOPadOut16mA.lib`. Measured figures are cached in build/cache, so a second `make lib` after a change reruns only what the change touched. A cell's Liberty is remade when the content of any file behind its figures changes, the kit's model files included. Make keeps the digest of each in build/stamp, because every kit file carries the same 1970 date. `make lib` runs every stale cell file in one schedule on one pool of worker processes. make itself lists the stale files, and one `python -m nadir_load.cli build` runs them together, so the passes and limit searches of different cells and arcs keep every worker busy, and each cell's Liberty is written as soon as its own runs end. A cell that fails is named at the end and the others are still written. `NADIR_JOBS` sets the number of worker processes (default: one per core). The console shows a progress line at each tenth of a refinement pass and one at its end, with the points that came from the cache and the points that ran, and a closing line with the points run, the points from the cache, the transients, the summed ngspice analysis time and the wall time against that time spread over the workers. `make bench` builds every cell at every corner from an empty cache in build/bench and writes reports/benchmark.md. ngspice's own messages go to build/run/wN/LABEL.log, where LABEL is cell-CORNER-CELL for one cell and the program's name for the other steps, and each run of a step starts its log afresh. `make sample` copies a whole fresh build into lib/, the committed library. `make lib` also finds max_capacitance and max_transition of every pin by bisection on direct transients and writes them into the Liberty; `make limitsreport` writes reports/load_limits.md from a whole build, `make fresh` finds the limits of CI's sample again without the cache, and `make stalimits` runs OpenSTA on loads just inside and just past each limit. The current criterion comes from config/limits.toml and the output-stage conductors in config/conductors.toml, which `.venv/bin/python scripts/conductors.py --out config/conductors.toml --report reports/conductors.md` measures from the kit's GDS. `make lib` holds both files against the rows typed from the process specification (config/process_spec_2_15.csv) before its first run, and `make limitscheck` and `make currentchecks` check them too.

## Sign-off

The project needs the machine's `signoff` command, configured in signoff/nadir_io.toml. CI runs it whole:

    signoff run signoff/nadir_io.toml

Its last line decides. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason, and no release is cut while that list holds a row.

Our own checks, which signoff does not make, run as `make viewcheck` (every netlist view against the kit netlist, device by device), `make yosysmap` (Yosys maps synth/pad_ring.v with every written library) and `make kitcompare` (our tables against the kit's at the nominal corner, median bound 25%, every kit point simulated afresh). `make kitcompare-committed` makes the same comparison from the committed tables and simulates only the kit points outside their axes. The disable arcs, which signoff does not simulate, and the arcs of the bidirectional pad that signoff cannot drive are held against batch ngspice decks with .meas in the tests (nadir_load/compare/meas_batch.py).

## Interconnect charts

The charts give the peak crosstalk and the line delay of a core net between two neighbours, from sg13g2_stdcell drivers on three parallel 0.2 um lines of Metal2 or Metal5 (config/interconnect.toml). The wires take their R and C per um from `make wirerc`, which solves the kit's ITF cross-section with scikit-fem and writes reports/wire_rc.md and reports/wire_rc_potential.png with the solution's checks (a plate against eps0 / sum(t / er), half the mesh, twice the side distance, and the Metal2 coupling of the kit's patterns file) and the receiver's DC noise margins. `make wirecheck` runs the checks alone, as CI does, and fails when one fails. `make segments` writes reports/segments.md, the study behind the segment count in config/interconnect.toml and the time step of the coupled-line runs.

`make charts` runs the ten drivers on both layers over the whole length and spacing grid and at the held-out points, with a progress line at each tenth. It fits the thesis's crosstalk law and the delay law with their length windows, checks them at the held-out points, and writes charts/laws.csv, charts/wire_c.csv, one picture per driver and layer in charts/ and reports/charts.md. The sweeps go to build/charts. The runs are cached in build/cache like the pad points. `make charts` also fits the saturating law over the whole grid. `make heldout-sample` runs the held-out points of CI's sample drivers afresh against the committed charts/laws.csv and fails on a miss, as CI does, and `make playback` runs the sample's claimed laws afresh, uncached, at the ends of their windows. A driver and layer whose law has no length window stands on signoff/pending by name.

`make routes` finds the longest route of every driver, layer and spacing: the shortest length at which the victim's peak noise reaches the receiver's DC noise margin, its far-end slew reaches 2.5074 ns (20% to 80%), or the current its driver sends into the line at the toggle rate reaches the layer's limit. Both aggressors are driven by sg13g2_buf_16 in every run. Each route runs a ladder of lengths from 5 um to 5 mm, searches the length of peak noise, and bisects each criterion to 1% with direct transients. It writes charts/routes.csv, charts/routes.png and reports/routes.md, with a progress line at each tenth of the ladders and of the routes. `make routecheck` runs the routes of CI's sample drivers afresh, uncached, and fails when a route does not hold: a bracketed route must pass at its length and fail 5% past it, a route of at least 5 mm must pass at every ladder length and at its noise peaks, and a route below 5 um must fail there and pass at the spacing it names. A route that could not be found stands on signoff/pending by name.

## CI

`bash .ci/run` installs what it uses and runs `make test`. The tests hold one core, so the field solution's checks (`make wirecheck`), the held-out check of the chart sample (`make heldout-sample`), the playback (`make playback`) and the route check (`make routecheck`) run beside them. A whole library does not fit in CI's time, so CI rebuilds a fixed sample from the kit (sg13g2_IOPadInOut4mA at the nominal corner and sg13g2_IOPadOut16mA at the reduced supply), which signoff holds against the committed files, and merges the committed files of every cell into build/lib/CORNER/nadir_io_CORNER.lib. It then runs our own checks and `signoff run signoff/nadir_io.toml`, prints signoff/pending and the time of each stage, and fails when signoff fails.

## Layout

| Folder | Contents |
|---|---|
| config/ | corners, cells, table grids, load-limit rules, interconnect settings |
| decks/ | SPICE deck templates, one per measurement kind |
| nadir_load/ | produce (the measurement of one cell), input_stamp (the files behind its tables), bench (the benchmark of a full build), engine (libngspice session, worker pool and its executor, the schedule of a build, cache), kit (netlist view, header), pads (arcs, capacitance, tables), limits (bisection, clean edge, fresh search, report), liberty (writer, reader, merge), interconnect (ITF reader, field solution, coupled lines, transfer curve, segments, sweeps, laws, their held-out check and playback, longest routes and their check), compare (kit tables, batch decks, Yosys, OpenSTA limits) |
| scripts/ | one-off studies whose reports are in reports/ |
| sta/ | Tcl for OpenSTA |
| signoff/ | signoff configuration, the locked limits and the pending list |
| lib/ | the committed library, one file per cell and corner; CI's sample is compared with a fresh build by signoff |
| charts/ | the committed charts, laws (laws.csv) and longest routes (routes.csv, routes.png), each naming its command |
| tests/ | pytest cases, inputs written here (cases/), planted faults (faults/) |
