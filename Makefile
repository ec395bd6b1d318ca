# nadir-load: pad Liberty and load limits for IHP SG13G2 from our own ngspice runs

VENV ?= $(if $(NADIR_VENV),$(NADIR_VENV),.venv)
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CORNERS ?= typ_1p2V_3p3V_25C typ_1p2V_1p8V_25C
OUTPUT_CELLS := sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA
CELLS_typ_1p2V_3p3V_25C ?= $(OUTPUT_CELLS) sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut4mA sg13g2_IOPadIn
CELLS_typ_1p2V_1p8V_25C ?= $(CELLS_typ_1p2V_3p3V_25C)
VIEW_CELLS := sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA \
              sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut4mA sg13g2_IOPadIn
# CI rebuilds this fixed sample from the kit and merges the committed files of every cell
SAMPLE := build/lib/typ_1p2V_3p3V_25C/sg13g2_IOPadInOut4mA.lib build/lib/typ_1p2V_1p8V_25C/sg13g2_IOPadOut16mA.lib
SOURCES := $(shell find nadir_load -name '*.py') $(wildcard decks/*.sp config/*.toml)

cell_libs = $(foreach cell,$(CELLS_$(1)),build/lib/$(1)/$(cell).lib)
CELL_LIBS := $(foreach corner,$(CORNERS),$(call cell_libs,$(corner)))
MERGED := $(foreach corner,$(CORNERS),build/lib/$(corner)/nadir_io_$(corner).lib)
VIEWS := $(foreach cell,$(VIEW_CELLS),build/netlist/$(cell).sp)

STAMP := PYTHONPATH=$(CURDIR) /usr/bin/python3 -m nadir_load.input_stamp
LIB_TARGETS := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS_$(corner)),$(corner)/$(cell)))
LIB_GOALS := all lib sample rebuild-sample fresh currentchecks signoff ci bench
VIEW_GOALS := $(LIB_GOALS) netlist viewcheck kitcompare kitcompare-committed
GOALS := $(or $(MAKECMDGOALS),all)

# INPUT STAMPS
# Every kit file is dated 1970 and a reinstalled kit keeps that date, so make cannot follow the
# kit by time. build/stamp/CORNER/CELL.inputs and build/stamp/netlist.inputs hold the digest of
# each input and are rewritten, as make reads this file, only when one of them changes.
ifneq ($(filter $(VIEW_GOALS) build/lib/% build/netlist/%,$(GOALS)),)
STAMPED := $(shell $(STAMP) --netlist $(if $(filter $(LIB_GOALS) build/lib/%,$(GOALS)),$(LIB_TARGETS)) 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(STAMPED))
endif
endif

.PHONY: all venv netlist viewcheck lib sample rebuild-sample committed relib kitcompare kitcompare-committed yosysmap fresh currentchecks stalimits limitscheck limitsreport wirerc wirecheck segments charts heldout-sample playback routes routecheck bench test ci signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

# the main job: the libraries, the charts and the route table, each with its progress lines
all: lib charts routes
	@echo "nadir-load: done"
	@echo "  Liberty, one file per cell and corner:  build/lib/CORNER/CELL.lib"
	@echo "  Liberty, merged per corner:             $(MERGED)"
	@echo "  crosstalk and delay laws:               charts/laws.csv, charts/wire_c.csv, charts/DRIVER_LAYER.png"
	@echo "  longest routes:                         charts/routes.csv, charts/routes.png"
	@echo "  reports:                                reports/charts.md, reports/routes.md"
	@echo "  sweeps and ngspice logs:                build/charts, build/run/wN"

venv: $(VENV)/installed

# a stamp of its own, because bin/python is a link whose time is the system Python's
$(VENV)/installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# NETLIST VIEW
netlist: $(VIEWS)

build/netlist/%.sp: nadir_load/kit/netlist_view.py build/stamp/netlist.inputs
	PYTHONPATH=$(CURDIR) /usr/bin/python3 -m nadir_load.kit.netlist_view $* --out build/netlist

# a stamp outside the configured corners and cells, written when first asked for
build/stamp/netlist.inputs:
	$(STAMP) --netlist

build/stamp/%.inputs:
	$(STAMP) $*

viewcheck: $(VIEWS)
	PYTHONPATH=$(CURDIR) /usr/bin/python3 -m nadir_load.kit.viewcheck $(VIEWS)

# LIBERTY
# Every stale cell file of a goal is built in one schedule on one worker pool. A sub-make in
# request mode lists them, as make itself judges them stale, in build/requests/GOAL, and one
# cli build runs them all.
define schedule
@mkdir -p build/requests && rm -f build/requests/$(2) && touch build/requests/$(2)
$(MAKE) -s --no-print-directory REQUEST=build/requests/$(2) $(1)
$(PY) -m nadir_load.cli build --from-list build/requests/$(2)
endef

lib: | venv
	$(call schedule,$(CELL_LIBS),lib)
	$(MAKE) --no-print-directory $(MERGED)

# build/lib/CORNER/CELL.lib, one cell at one corner; in request mode only its name is listed
build/lib/%.lib: build/netlist/$$(notdir $$*).sp build/stamp/%.inputs $(SOURCES) | venv
	$(if $(REQUEST),@echo $* >> $(REQUEST),$(PY) -m nadir_load.cli cell --corner $(patsubst %/,%,$(dir $*)) --cell $(notdir $*))

define merge_rule
build/lib/$(1)/nadir_io_$(1).lib: $(call cell_libs,$(1))
	$$(PY) -m nadir_load.cli merge --corner $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call merge_rule,$(corner))))

# lib/CORNER/CELL.lib, the committed library, refreshed from a whole fresh build
sample: lib
	$(foreach corner,$(CORNERS),mkdir -p lib/$(corner) && cp $(call cell_libs,$(corner)) lib/$(corner)/ &&) true

rebuild-sample: | venv
	$(call schedule,$(SAMPLE),sample)

# reports/benchmark.md: every cell at every corner from an empty cache in build/bench
bench: $(VIEWS) | venv
	$(PY) -m nadir_load.bench --build build/bench $(LIB_TARGETS)

# build/lib/CORNER/nadir_io_CORNER.lib from the committed cell files
committed: | venv
	$(foreach corner,$(CORNERS),$(PY) -m nadir_load.cli merge --corner $(corner) --from lib &&) true

# A committed cell's Liberty written again from its own tables, with no simulation, and merged
# with the other committed files
relib: | venv
	$(PY) -m nadir_load.cli liberty --corner $(CORNER) --cell $(CELL) --from-lib lib
	$(PY) -m nadir_load.cli merge --corner $(CORNER) --from lib --with build/lib/$(CORNER)/$(CELL).lib

# CHECKS
# every kit point simulated afresh, for the committed report
kitcompare: $(foreach cell,$(CELLS_typ_1p2V_3p3V_25C),build/netlist/$(cell).sp) | venv
	$(PY) -m nadir_load.compare.kit_tables $(CELLS_typ_1p2V_3p3V_25C)

# CI's comparison: the committed tables interpolated, kit points outside their axes simulated
kitcompare-committed: $(foreach cell,$(CELLS_typ_1p2V_3p3V_25C),build/netlist/$(cell).sp) | venv
	$(PY) -m nadir_load.compare.kit_tables $(CELLS_typ_1p2V_3p3V_25C) --committed lib/typ_1p2V_3p3V_25C \
		--out build/compare/kit_comparison_committed.md --data build/compare/kit_comparison_committed.json

yosysmap: | venv
	$(PY) -m nadir_load.compare.yosys_map $(MERGED)

# WIRES
# R and C of the charted wires by the field solution of the ITF cross-section, with its checks
wirerc: | venv
	$(PY) -m nadir_load.interconnect.wire_rc

# the field solution's checks alone, as CI runs them
wirecheck: | venv
	$(PY) -m nadir_load.interconnect.wire_rc --check

# reports/segments.md: the segment count and time step of the coupled-line runs on each layer
segments: | venv
	$(PY) -m nadir_load.interconnect.segments

# every chart driver on every layer over the grid and the held-out points: sweeps in build/charts,
# charts/laws.csv, the pictures in charts/ and reports/charts.md
charts: | venv
	$(PY) -m nadir_load.interconnect.charts

# CI's chart sample: the held-out points of its drivers run afresh against charts/laws.csv
heldout-sample: | venv
	$(PY) -m nadir_load.interconnect.charts --sample

# the claimed laws of CI's chart sample run afresh, uncached, at the ends of their windows
playback: | venv
	$(PY) -m nadir_load.interconnect.playback

# the longest route of every driver, layer and spacing: charts/routes.csv, charts/routes.png and
# reports/routes.md
routes: | venv
	$(PY) -m nadir_load.interconnect.routes

# CI's route check: the routes of its chart sample held to their kinds by fresh runs
routecheck: | venv
	$(PY) -m nadir_load.interconnect.route_check

# LOAD LIMITS
# the limits of CI's sample found again without the cache, by a second search
fresh: rebuild-sample | venv
	$(PY) -m nadir_load.limits.fresh --corner typ_1p2V_3p3V_25C --cell sg13g2_IOPadInOut4mA
	$(PY) -m nadir_load.limits.fresh --corner typ_1p2V_1p8V_25C --cell sg13g2_IOPadOut16mA

# OpenSTA on loads and input transitions just inside and just past each limit
stalimits: | venv
	$(foreach corner,$(CORNERS),$(PY) -m nadir_load.compare.sta_limits --corner $(corner) \
		--lib build/lib/$(corner)/nadir_io_$(corner).lib &&) true

# the current rows of config/limits.toml against rows typed from the process specification
limitscheck: | venv
	$(PY) -m nadir_load.limits.check

# each branch's average current at its current-limited load, and the toggle currents, from
# batch decks with .meas, on the pins of CI's sample
currentchecks: rebuild-sample | venv
	$(PY) -m nadir_load.limits.branch_batch --corner typ_1p2V_3p3V_25C --cell sg13g2_IOPadInOut4mA
	$(PY) -m nadir_load.limits.branch_batch --corner typ_1p2V_1p8V_25C --cell sg13g2_IOPadOut16mA

# reports/load_limits.md, from the tables of a whole build at every corner of CORNERS
limitsreport: | venv
	$(PY) -m nadir_load.limits.report --corners $(CORNERS)

test: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: lib
	signoff run signoff/nadir_io.toml

ci: test wirecheck heldout-sample playback routecheck netlist viewcheck rebuild-sample fresh currentchecks committed stalimits limitscheck yosysmap kitcompare-committed
	signoff run signoff/nadir_io.toml

clean:
	rm -rf build
