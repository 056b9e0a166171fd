PYTHON ?= python3
CONFIG := signoff/ebepacketsram.toml
CORNER ?= tt
# the march runs three ngspice processes in one sign-off job and every other bench one, so four
# jobs keep eight cores busy while the march runs
JOBS ?= 4
SIGNOFF := signoff

NETLISTS := cells/column.spice cells/array.spice cells/ebepacketsram.spice cells/ebepacketsram_metered.spice
MACRO_DECKS := march_checkerboard march_inverse march_retention trim model_access model_path wakeup energy leakage
ARRAY_DECKS := $(filter-out model_path,$(MACRO_DECKS))
# the checkerboard and its inverse share one committed deck
DECK_FILES := benches/march_pattern.sp $(patsubst %,benches/%.sp,$(filter-out march_checkerboard march_inverse,$(MACRO_DECKS)))
STIMULUS := build/benches/supply_ramp.sp build/benches/output_loads.sp build/benches/model_path_wires.sp \
  $(foreach deck,$(MACRO_DECKS),build/benches/$(deck)_pins.sp build/benches/$(deck).json) \
  $(foreach deck,$(ARRAY_DECKS),build/benches/$(deck)_start.sp)

.PHONY: all views netlists stimulus test pytest signoff march crossings model model-runs model-parameters plots clean

all: views
	@for bench in write trim; do \
	  echo "== $$bench at $(CORNER)"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out build/make/$$bench || exit 1; \
	done

views: logic netlists stimulus

netlists: $(NETLISTS)

$(NETLISTS): cells/make_netlists.py cells/bitcell.spice cells/precharge.spice cells/write_driver.spice cells/sense_amp.spice
	$(PYTHON) cells/make_netlists.py

stimulus: $(STIMULUS)

$(STIMULUS) &: benches/make_decks.py benches/stimulus.py cells/make_netlists.py $(DECK_FILES)
	$(PYTHON) benches/make_decks.py

include rtl/logic.mk
include flow/flow.mk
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


# the datasheet's plots from the last whole sign-off run and the model's table; needs matplotlib
plots: model
	$(PYTHON) doc/make_plots.py build/signoff/ebepacketsram --model build/model/model.csv

# each block's shortest bench at the crossings of the specification's ranges, outside CI;
# make -j runs them side by side
CROSSING_CORNERS := ss_cold ff_hot_low tt_wcs tt_bcs
CROSSING_BENCHES := cell_margins write sense_offset trim wakeup
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)-$(corner).log))

crossings: $(CROSSING_RUNS)
	@for run in $(CROSSING_RUNS); do echo "== $$(basename $$run .log)"; grep -E "^row |^[a-z_]+\.[a-z_0-9]+ " $$run; done

build/crossings/%.log: | views
	@mkdir -p build/crossings
	$(SIGNOFF) sim benches/crossings.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
	  --out build/crossings/$* > $@.part 2>&1
	mv $@.part $@

clean:
	rm -rf build
