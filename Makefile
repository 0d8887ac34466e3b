# arntrack: build the generated netlists and benches, run the benches and the project's tests

PYTHON ?= python3
# Runs that signoff starts at once: one a core, and no more than fit in the memory at 3.4 GiB
# each (a trim run's peak) with 4 GiB kept for the rest of the machine and a cap of 20 GiB.
RUN_GIB := 34
CORES := $(shell nproc)
MEMORY_GIB := $(shell awk '/MemTotal/ {print int($$2 / 1048576)}' /proc/meminfo)
FREE_GIB := $(shell m=$$(( $(MEMORY_GIB) - 4 )); [ $$m -gt 20 ] && m=20; echo $$m)
JOBS ?= $(shell j=$$(( $(FREE_GIB) * 10 / $(RUN_GIB) )); [ $$j -gt $(CORES) ] && j=$(CORES); [ $$j -lt 1 ] && j=1; echo $$j)
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

GENERATED := macro/array.spice macro/row_decoder.spice macro/arntrack.spice macro/arntrack_metered.spice \
	benches/pattern.sp benches/read.sp benches/wake.sp benches/retention.sp benches/cell.sp

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
REPLICA_SCHEMATIC := cells/replica_column.spice cells/replica_cell.spice

.PHONY: all build layout png checkerboard crossings dice spread datasheet test pytest signoff clean

all: checkerboard

$(PY):
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy pytest

build: $(PY) layout
	$(PY) scripts/gen_array.py macro/array.spice
	$(PY) scripts/gen_macro.py
	$(PY) scripts/gen_pattern.py benches/pattern.sp
	$(PY) scripts/gen_read.py benches/read.sp
	$(PY) scripts/gen_wake.py benches/wake.sp
	$(PY) scripts/gen_retention.py benches/retention.sp
	$(PY) scripts/gen_cell.py benches/cell.sp

layout: build/gds/replica_column.gds

build/gds/replica_column.gds: layout/replica_column.tcl $(REPLICA_SCHEMATIC)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) < layout/replica_column.tcl

png: doc/replica_column.png

doc/replica_column.png: build/gds/replica_column.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# the whole-circuit checkerboard and its inverse at the typical corner
checkerboard: build
	signoff sim signoff/arntrack.toml pattern --corner tt

# block benches at the crossings of the specification's ranges, outside CI
crossings: build
	signoff run crossings/crossings.toml -j 5

# the model's trim search over 10,000 dice of each process, from trim bench runs at every corner,
# outside CI; it also writes the logic bench's table of model dice
DICE_CORNERS := tt ss_hot ss_cold ff_cold sf_cold
DICE_RUN ?= the first samples of the trim bench runs of make dice on commit $(shell git rev-parse --short HEAD), $(shell date +%F)
dice: build
	for corner in $(DICE_CORNERS); do \
		signoff sim signoff/arntrack.toml trim --corner $$corner --out build/dice/$$corner || exit 1; \
	done
	mkdir -p build/dice/trim
	for corner in $(DICE_CORNERS); do cp -r build/dice/$$corner/spec/trim/$${corner}_sample_1 build/dice/trim/; done
	$(PY) -m arntrack.dice build/dice/trim --run "$(DICE_RUN)" --report doc/model-dice.md --table tests/cases/model_dice.csv

# The model's spread law against 64 mismatch copies of the replica column at codes 0 and 7, outside
# CI. signoff refuses a single sample, so both samples run, the table in doc/model.md takes the
# first and the second is quoted beside it. The table is written even when the law misses, and the
# target then fails with signoff's status.
SPREAD_CORNERS := tt,ss_hot
SPREAD_COMMAND := signoff sim spread/spread.toml spread --corner $(SPREAD_CORNERS) -j 3 --out build/spread
SPREAD_RUN ?= the first samples of `make spread` (`$(SPREAD_COMMAND)`) on commit $(shell git rev-parse --short HEAD), $(shell date +%F)
spread: build
	status=0; $(SPREAD_COMMAND) || status=$$?; \
	$(PY) -m arntrack.spread_report build/spread/spec/spread --run '$(SPREAD_RUN)' --doc doc/model.md || exit 1; \
	exit $$status

# the datasheet from a whole sign-off run: make datasheet RUN_NAME="fresh-clone CI run of commit ..."
datasheet: $(PY)
	$(VENV)/bin/pip install --quiet matplotlib
	$(PY) scripts/gen_datasheet.py build/signoff/arntrack --run "$(RUN_NAME)" --replica-run build/signoff/replica_column

pytest: $(PY)
	$(PY) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

test: build pytest signoff
	cat signoff/pending

clean:
	rm -rf build
