# nadir-load: pad Liberty and load limits for IHP SG13G2 from our own ngspice runs

VENV ?= $(if $(NADIR_VENV),$(NADIR_VENV),.venv)
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CORNER ?= typ_1p2V_3p3V_25C
CELLS ?= sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA
VIEW_CELLS := sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA \
              sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut4mA sg13g2_IOPadIn
SOURCES := $(shell find nadir_load -name '*.py') $(wildcard decks/*.sp config/*.toml)

CELL_LIBS := $(foreach cell,$(CELLS),build/lib/$(CORNER)/$(cell).lib)
MERGED := build/lib/$(CORNER)/nadir_io_$(CORNER).lib
VIEWS := $(foreach cell,$(VIEW_CELLS),build/netlist/$(cell).sp)

.PHONY: all venv netlist viewcheck lib sample test ci signoff clean
.DELETE_ON_ERROR:

all: lib

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# NETLIST VIEW
netlist: $(VIEWS)

build/netlist/%.sp: nadir_load/kit/netlist_view.py
	PYTHONPATH=$(CURDIR) /usr/bin/python3 -m nadir_load.cli netlist $* --out build/netlist

viewcheck: $(VIEWS)
	PYTHONPATH=$(CURDIR) /usr/bin/python3 -m nadir_load.kit.viewcheck $(VIEWS)

# LIBERTY
lib: $(MERGED)

build/lib/$(CORNER)/%.lib: build/netlist/%.sp $(SOURCES) | venv
	$(PY) -m nadir_load.cli cell --corner $(CORNER) --cell $*

$(MERGED): $(CELL_LIBS)
	$(PY) -m nadir_load.cli merge --corner $(CORNER)

sample: $(CELL_LIBS)
	mkdir -p lib/$(CORNER)
	cp $(CELL_LIBS) lib/$(CORNER)/

# CHECKS
test: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: lib
	signoff run signoff/nadir_io.toml

ci: test lib signoff

clean:
	rm -rf build
