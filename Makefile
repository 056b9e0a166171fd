PYTHON ?= python3
CONFIG := signoff/ebepacketsram.toml
CORNER ?= tt
# the march runs six ngspice processes in one sign-off job, so four jobs fill eight cores
JOBS ?= 4
SIGNOFF := signoff

NETLISTS := cells/column.spice cells/array.spice cells/ebepacketsram.spice cells/ebepacketsram_metered.spice
DECKS := $(addprefix build/benches/,march_patterns.sp march_retention.sp trim.sp model_access.sp model_path.sp wakeup.sp energy.sp leakage.sp)

.PHONY: all views netlists decks test pytest signoff march crossings model model-runs model-parameters clean

all: views
	@for bench in write trim; do \
	  echo "== $$bench at $(CORNER)"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out build/make/$$bench || exit 1; \
	done

views: logic netlists decks

netlists: $(NETLISTS)

$(NETLISTS): cells/make_netlists.py cells/bitcell.spice cells/precharge.spice cells/write_driver.spice cells/sense_amp.spice
	$(PYTHON) cells/make_netlists.py

decks: $(DECKS)

$(DECKS) &: benches/make_decks.py benches/stimulus.py cells/make_netlists.py
	$(PYTHON) benches/make_decks.py

include rtl/logic.mk
include layout/layout.mk

test: views pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

march: views
	$(SIGNOFF) sim $(CONFIG) march --corner $(CORNER) --out build/make/march

# the model bench at every corner, one corner at a time because each run holds two ngspice jobs
MODEL_RUNS := build/model/runs
model-runs: views
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss,ff,sf,fs -j 1 --out $(MODEL_RUNS)

# the read model from the committed parameter table, model/parameters.json
model:
	$(PYTHON) model/table.py

# the table again from the bench folders of model-runs
model-parameters:
	$(PYTHON) model/table.py --gather $(MODEL_RUNS)/spec/model

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSING_CORNERS := ss_cold ff_hot_low tt_wcs tt_bcs
CROSSING_BENCHES := cell_margins write sense_offset trim wakeup
crossings: views
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$$bench-$$corner \
	    > build/crossings-$$bench-$$corner.log 2>&1; \
	  echo "== $$bench at $$corner"; grep -E "^row |^$$bench " build/crossings-$$bench-$$corner.log; \
	done; done

clean:
	rm -rf build
