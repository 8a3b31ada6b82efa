# ============================================================================
# Makefile    build, check and sign off the Venstrip cells
# ============================================================================

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
DESIGN      := design/rflib.toml
CONFIGS     := signoff/rflib.toml signoff/lna24.toml
ACTIVE      := design/lna24.toml
XSCHEMRC    := xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif

# The package is imported from this tree, also in signoff's fault copies.
export PYTHONPATH := $(CURDIR)

# One thread for each solver. signoff and the study run their benches side
# by side, and BLAS's own threads on top of them stalled a two-core run.
export OMP_NUM_THREADS      := 1
export OPENBLAS_NUM_THREADS := 1
export MKL_NUM_THREADS      := 1

.PHONY: all setup layouts active lna-layout schematics extract-active check-strips check-rules \
        characterise study check-study signoff test clean kit-parasitics

all: signoff

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e ".[test]"
	touch $@

# ----------------------------------------------------------------------------
# Layouts, LEF and schematics
# ----------------------------------------------------------------------------

layouts: setup
	$(PYTHON) -m venstrip.cells.build $(DESIGN) --build build

# The active cells are drawn by KLayout from the kit's PCells.
active: setup
	$(PYTHON) -m venstrip.cells.hbt_pair $(ACTIVE) --build build
	$(PYTHON) -m venstrip.cells.mirror $(ACTIVE) --build build
	$(PYTHON) -m venstrip.cells.mim_array $(ACTIVE) --build build
	$(PYTHON) -m venstrip.cells.kit_devices $(ACTIVE) --build build

# The LNA is assembled by KLayout from the line cells, each line built at
# its own length, and the device cells; the line map goes to build/lna24.
lna-layout: layouts active
	$(PYTHON) -m venstrip.lna.layout $(ACTIVE) --build build

# xschem needs a ~/.xschem folder, so it gets a HOME of its own, and it
# exits 0 even when it writes nothing or misses a symbol, so every netlist
# is read back. The LVS netlists take the line pieces as shorts; the LNA's
# simulation netlist keeps them as calls of their ladders. The LNA's
# schematic is also drawn afresh from the design file for the rebuilt check.
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC)

schematics: setup
	mkdir -p $(XSCHEM_HOME)/.xschem build/schematic build/schematics
	$(PYTHON) -m venstrip.lna.schematic $(ACTIVE) -o build/schematics/lna24.sch
	@for sch in xschem/*.sch; do \
	    cell=$$(basename $$sch .sch); \
	    rm -f build/schematic/$$cell.spice; \
	    $(XSCHEM) --tcl 'set top_is_subckt 1; set lvs_ignore 1' \
	        -o build/schematic $$sch > /dev/null || exit 1; \
	    grep -q "^\.subckt $$cell " build/schematic/$$cell.spice \
	        || { echo "xschem wrote no netlist of $$cell" >&2; exit 1; }; \
	    ! grep -q "IS MISSING" build/schematic/$$cell.spice \
	        || { echo "xschem found no symbol for an instance in $$cell" >&2; exit 1; }; \
	    echo "netlisted $$cell"; \
	done
	@rm -f build/schematic/lna24_sim.spice
	@$(XSCHEM) --tcl 'set top_is_subckt 1; set lvs_ignore 0' \
	    -o build/schematic -N lna24_sim.spice xschem/lna24.sch > /dev/null
	@grep -q "^\.subckt lna24 " build/schematic/lna24_sim.spice \
	    || { echo "xschem wrote no simulation netlist of lna24" >&2; exit 1; }
	@! grep -q "IS MISSING" build/schematic/lna24_sim.spice \
	    || { echo "xschem found no symbol for an instance in lna24" >&2; exit 1; }
	@echo "netlisted lna24 for simulation"

# The HBT pair's tests read its extraction, and the LNA's benches take the
# three device cells in their extracted views.
extract-active: active schematics
	signoff extract signoff/lna24.toml hbt_pair mirror mim_array

# The kit devices' table reads signoff's extraction of their lone cells,
# and signoff's rebuilt check holds design/device_parasitics.toml to it.
kit-parasitics: active schematics
	signoff extract signoff/lna24.toml $$($(PYTHON) -m venstrip.cells.kit_devices $(ACTIVE) --list)
	$(PYTHON) -m venstrip.cells.kit_parasitics $(ACTIVE) --extracted build/extracted \
	    -o build/device_parasitics.toml

check-strips: setup
	$(PYTHON) -m venstrip.rules.strip_count $(DESIGN) --build build

# The line and piece benches read the committed tables in design/, and
# signoff's rebuilt check holds each equal to this fresh one.
characterise: layouts
	$(PYTHON) -m venstrip.lines.characterise $(DESIGN) --build build
	$(PYTHON) -m venstrip.lines.pieces $(DESIGN) --build build

check-rules: layouts active lna-layout
	$(PYTHON) -m venstrip.rules.latchup build/gds
	$(PYTHON) -m venstrip.rules.wide_spacing build/gds

# ----------------------------------------------------------------------------
# Table I study
# ----------------------------------------------------------------------------
# study runs every width on STUDY_WORKERS workers, one thread each, into
# build/study/table1; its files are copied to design/table1 by hand. CI
# runs one width, and signoff's rebuilt check holds it to the committed file.

STUDY_WORKERS ?= 2
STUDY_CHECK_WIDTH := 90

study: setup
	$(PYTHON) -m venstrip.lines.study --workers $(STUDY_WORKERS)

check-study: setup
	$(PYTHON) -m venstrip.lines.study --workers 2 --width $(STUDY_CHECK_WIDTH)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
# Only a last line of SIGNOFF PASS is signed off. OPEN means that all that
# failed stands in signoff/pending.

signoff: layouts active lna-layout schematics extract-active check-strips check-rules characterise \
         check-study kit-parasitics
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

# The LNA's tests read the via transitions' GDS for their cut counts, and
# the layout's tests the whole LNA.
test: setup layouts extract-active lna-layout
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build
