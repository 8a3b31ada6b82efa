# ============================================================================
# Makefile    build, check and sign off the Venstrip cells
# ============================================================================

PYTHON_BASE ?= python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python
DESIGN      := design/rflib.toml
CONFIGS     := signoff/rflib.toml

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2)
endif

# The package is imported from this tree, also in signoff's fault copies.
export PYTHONPATH := $(CURDIR)

.PHONY: all setup layouts check-strips characterise study check-study signoff test clean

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

check-strips: setup
	$(PYTHON) -m venstrip.rules.strip_count $(DESIGN) --build build

# The line benches read the committed table in design/, and signoff's
# rebuilt check holds it equal to this fresh one.
characterise: layouts
	$(PYTHON) -m venstrip.lines.characterise $(DESIGN) --build build

# ----------------------------------------------------------------------------
# Table I study
# ----------------------------------------------------------------------------
# study runs every width on STUDY_WORKERS workers, one thread each, into
# build/study/table1; its files are copied to design/table1 by hand. CI
# runs one width, and signoff's rebuilt check holds it to the committed file.

STUDY_WORKERS ?= 2
STUDY_CHECK_WIDTH := 90
STUDY_ENV := OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1

study: setup
	$(STUDY_ENV) $(PYTHON) -m venstrip.lines.study --workers $(STUDY_WORKERS)

check-study: setup
	$(STUDY_ENV) $(PYTHON) -m venstrip.lines.study --workers 2 --width $(STUDY_CHECK_WIDTH)

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------
# Only a last line of SIGNOFF PASS is signed off. OPEN means that all that
# failed stands in signoff/pending.

signoff: layouts check-strips characterise check-study
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

test: setup
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build
