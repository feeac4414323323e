PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PIP_BREAK_SYSTEM_PACKAGES := 1
TOOL = $(PYTHON) -m mosaic_gain.cli
CELLS = pga2_input_pair pga2_mirror

.PHONY: all setup spec tables check-tables facts views gds check-rings signoff test pictures

# MAIN JOB
all: setup spec check-tables views check-rings signoff

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

spec:
	$(TOOL) spec

# gm/ID TABLES
# Only stale tables are simulated again. JOBS sets the number of parallel ngspice runs.
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS))

tables:
	$(TOOL) tables $(JOBS_FLAG)

check-tables: tables
	$(TOOL) check-tables $(JOBS_FLAG)

facts: setup tables
	$(TOOL) facts $(JOBS_FLAG)

# VIEWS
views:
	$(TOOL) build

gds:
	$(TOOL) build --views gds

check-rings:
	$(TOOL) check-rings

# The verdict is signoff's last line. OPEN exits 0 with every failure on the pending list.
signoff:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending
	signoff run signoff/pga2.toml

# TESTS
test: setup tables
	$(PYTHON) -m pytest -q

# PICTURES
pictures: views
	for cell in $(CELLS); do \
	  klayout -zz -r scripts/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done
