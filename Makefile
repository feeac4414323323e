PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
export PIP_BREAK_SYSTEM_PACKAGES := 1
TOOL = $(PYTHON) -m mosaic_gain.cli
CELLS = pga2_input_pair pga2_mirror

.PHONY: all setup spec tables check-tables facts size search sizing-doc check-op prediction prediction-doc check-codes views refresh-views gds check-rings signoff stb-full test pictures

# MAIN JOB
all: setup spec check-tables size check-op views check-rings signoff check-codes prediction

setup: build/.setup

# The package goes in editable, so that the mosaic-gain command of the README is on the path.
build/.setup: requirements.txt pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --editable .
	@mkdir -p build && touch $@

spec:
	$(TOOL) spec

# gm/ID TABLES AND KIT FACTS
# Only stale tables are simulated again. JOBS sets the number of parallel ngspice runs.
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS))

tables:
	$(TOOL) tables $(JOBS_FLAG)

check-tables: tables
	$(TOOL) check-tables $(JOBS_FLAG)

facts: setup tables
	$(TOOL) facts $(JOBS_FLAG)

# SIZING
# CI sizes the point of [sizing] in designs/pga2.toml, again only when the design, the limits, the tables, the kit
# facts or the sizing code change. The search runs outside CI on every core and writes its best point there.
size: tables
	$(TOOL) size $(JOBS_FLAG)

search: tables
	$(TOOL) search $(JOBS_FLAG)

sizing-doc: size
	$(TOOL) size --doc doc/sizing.md

check-op: size
	$(TOOL) check-op $(JOBS_FLAG)

# PREDICTION AGAINST THE BENCHES
# Reads the bench logs of the last signoff run. A missing or garbled log fails the target, and a figure outside its
# tolerance is only listed.
prediction: size
	$(TOOL) compare --logs build/signoff/pga2/spec

prediction-doc: size
	$(TOOL) compare --logs build/signoff/pga2/spec --doc doc/prediction.md

# The output common mode through the op bench's code steps (review finding DR9), from the same logs.
check-codes:
	$(TOOL) check-codes

# VIEWS
views: size
	$(TOOL) build

gds: size
	$(TOOL) build --views gds

# The committed netlist of the whole stage, which signoff holds equal to the one built.
refresh-views: views
	cp build/spice/pga2.spice views/pga2.spice

check-rings:
	$(TOOL) check-rings

# The verdict is signoff's last line. OPEN exits 0 with every failure on the pending list.
signoff:
	@echo "Open items (signoff/pending):"
	@grep -vE '^\s*(#|$$)' signoff/pending
	signoff run signoff/pga2.toml

# The stb bench in its full form, every DUT code against every load-stage code at the seven corners on the
# schematic, outside CI. It prints every pair and judges the loop-margin rows on them (no sign-off).
stb-full: views
	signoff sim signoff/pga2.toml stb --schematic -D stb_form=full

# TESTS
# The model, offset and views tests read the sizing of build/sizing, so the target sizes the stage first
# (again only when an input of the sizing changed).
test: setup tables size
	$(PYTHON) -m pytest -q

# PICTURES
pictures: views
	for cell in $(CELLS); do \
	  klayout -zz -r scripts/picture.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done
