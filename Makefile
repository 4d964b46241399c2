PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)
# The kit's PCells need klayout's Python.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists check-netlists layout rules model main test pytest signoff ladder-sweep crossings mismatch-compare model-mismatch model-sine staircase-check plots lock clean

all: netlists

# NETLISTS
netlists: circuits/kowl_ladder.sp benches/function.sp benches/booster.sp

circuits/kowl_ladder.sp: circuits/gen_ladder.py
	$(PYTHON) circuits/gen_ladder.py -o $@

benches/function.sp: benches/gen_function.py
	$(PYTHON) benches/gen_function.py

# The booster bench carries a copy of the mirror and the top with the booster loop opened.
benches/booster.sp: benches/gen_booster.py circuits/kowl_mirror.sp circuits/kowl.sp
	$(PYTHON) benches/gen_booster.py

# Regenerates the typed-out netlists into build/ and fails if the committed ones differ.
check-netlists:
	mkdir -p build/netlists
	$(PYTHON) circuits/gen_ladder.py -o build/netlists/kowl_ladder.sp
	cmp build/netlists/kowl_ladder.sp circuits/kowl_ladder.sp
	$(PYTHON) benches/gen_function.py build/netlists/function.sp
	cmp build/netlists/function.sp benches/function.sp
	$(PYTHON) benches/gen_booster.py build/netlists/booster.sp
	cmp build/netlists/booster.sp benches/booster.sp

# LAYOUT
layout:
	$(KLAYOUT_PYTHON) layout/kowl_ladder.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/kowl_ladder.gds

# MODEL
model: build/model/kowl.osdi

build/model/kowl.osdi: model/kowl.va
	mkdir -p build/model
	openvaf model/kowl.va -o $@

# MODEL RECORDS
# Fitted cards come from the model bench, one folder a corner, and tables go to build/records/.
MODEL_PARAMS ?= build/signoff/kowl/spec/model
MISMATCH_RUNS ?= build/signoff/kowl/spec/linearity
MODEL_CORNERS := typ_1p20V_27C slow_1p08V_m40C fast_1p32V_125C

model-mismatch: model
	$(PYTHON) model/model_mismatch.py $(MODEL_PARAMS)/typ_1p20V_27C/kowl_fit.mod --runs $(MISMATCH_RUNS) \
	  --samples 500 --seed 1

model-sine: model
	$(PYTHON) model/model_sine.py $(foreach corner,$(MODEL_CORNERS),$(MODEL_PARAMS)/$(corner)/kowl_fit.mod)

# MAIN JOB
# The benches simulate the drawn ladder's extraction and load the compiled model.
main: netlists layout model
	signoff sim signoff/kowl.toml linearity --corner typ_1p20V_27C --samples 0 --at temp=27 -j $(JOBS)

# TESTS
test: check-netlists rules pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout model
	@echo "signoff/pending:"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

# DESIGN RUNS
ladder-sweep:
	$(PYTHON) benches/blocks/ladder_sweep.py --lengths 4,6,8,10 --inversions 15,30,60 \
	  --cases typ,slow_cold,fast_hot,typ_cold,typ_hot --jobs $(JOBS)

# Block and loop benches at the crossings of the ranges; table in build/crossings/table.txt.
crossings: netlists
	$(PYTHON) benches/crossings.py --jobs $(JOBS)

# Staircase against each code's own operating point, within 1e-3 LSB at every code (design review DR-22).
STAIRCASE_CHECK := build/staircase_check
STAIRCASE_COMMA := ,
STAIRCASE_CORNERS := typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_125C

staircase-check: netlists layout model
	signoff sim benches/blocks/linearity_dc.toml staircase linearity_dc --samples 0 -j $(JOBS) \
	  --corner $(STAIRCASE_CORNERS) --out $(STAIRCASE_CHECK)
	@status=0; for corner in $(subst $(STAIRCASE_COMMA), ,$(STAIRCASE_CORNERS)); do \
	  $(PYTHON) design/staircase_check.py --label $$corner \
	    $(STAIRCASE_CHECK)/spec/staircase/$$corner/lin.dat $(STAIRCASE_CHECK)/spec/linearity_dc/$$corner/lin.dat \
	    --dc-log $(STAIRCASE_CHECK)/spec/linearity_dc/$$corner/run.log || status=1; \
	done; exit $$status

mismatch-compare:
	$(PYTHON) design/mc_compare.py build/signoff/kowl/spec/linearity

# Datasheet curves from the last signoff run; needs matplotlib.
plots:
	$(PYTHON) doc/plots.py build/signoff/kowl/spec

lock:
	signoff lock

clean:
	rm -rf build
