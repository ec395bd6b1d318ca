# nadir-load: pad Liberty and load limits for IHP SG13G2 from our own ngspice runs

VENV ?= $(if $(NADIR_VENV),$(NADIR_VENV),.venv)
PY := PYTHONPATH=$(CURDIR) $(VENV)/bin/python
CORNERS ?= typ_1p2V_3p3V_25C typ_1p2V_1p8V_25C
CELLS ?= sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA
VIEW_CELLS := sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA \
              sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut4mA sg13g2_IOPadIn
SAMPLE_CORNER := typ_1p2V_3p3V_25C
SOURCES := $(shell find nadir_load -name '*.py') $(wildcard decks/*.sp config/*.toml)

cell_libs = $(foreach cell,$(CELLS),build/lib/$(1)/$(cell).lib)
MERGED := $(foreach corner,$(CORNERS),build/lib/$(corner)/nadir_io_$(corner).lib)
VIEWS := $(foreach cell,$(VIEW_CELLS),build/netlist/$(cell).sp)

.PHONY: all venv netlist viewcheck lib sample kitcompare yosysmap test ci signoff clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: lib

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# NETLIST VIEW
netlist: $(VIEWS)

build/netlist/%.sp: nadir_load/kit/netlist_view.py
	PYTHONPATH=$(CURDIR) /usr/bin/python3 -m nadir_load.kit.netlist_view $* --out build/netlist

viewcheck: $(VIEWS)
	PYTHONPATH=$(CURDIR) /usr/bin/python3 -m nadir_load.kit.viewcheck $(VIEWS)

# LIBERTY
lib: $(MERGED)

# build/lib/CORNER/CELL.lib, one cell at one corner
build/lib/%.lib: build/netlist/$$(notdir $$*).sp $(SOURCES) | venv
	$(PY) -m nadir_load.cli cell --corner $(patsubst %/,%,$(dir $*)) --cell $(notdir $*)

define merge_rule
build/lib/$(1)/nadir_io_$(1).lib: $(call cell_libs,$(1))
	$$(PY) -m nadir_load.cli merge --corner $(1)
endef
$(foreach corner,$(CORNERS),$(eval $(call merge_rule,$(corner))))

sample: $(call cell_libs,$(SAMPLE_CORNER))
	mkdir -p lib/$(SAMPLE_CORNER)
	cp $^ lib/$(SAMPLE_CORNER)/

# CHECKS
kitcompare: $(foreach cell,$(CELLS),build/netlist/$(cell).sp) | venv
	$(PY) -m nadir_load.compare.kit_tables $(CELLS)

yosysmap: $(MERGED) | venv
	$(PY) -m nadir_load.compare.yosys_map $(MERGED)

test: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: lib
	signoff run signoff/nadir_io.toml

ci: test lib viewcheck yosysmap kitcompare signoff

clean:
	rm -rf build
