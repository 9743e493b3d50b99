PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS := gm_core summer bias
BENCHES := function gain cmrr offset ac loop ssf startup thd supply headroom noise
CROSSINGS := ss_cold_low_bcs,ff_hot_low,tt_bcs,tt_wcs,sf_cold_low,fs_hot_low,fs_cold_low
# the kit's pcell library writes and then deletes one fixed file in the temp folder as each klayout starts,
# so klayouts of two checkouts that start together (signoff's fault builds) get a temp folder each
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=$(CURDIR)/build/klayout TMPDIR=$(CURDIR)/build/klayout/tmp

.PHONY: setup gds layout rules picture typical test unit model_test model_records model_params model_spread signoff pending cmrr_200 crossings startup_ramps plots noise_split logic logic_test chopped

setup:
	@bash scripts/setup.sh

# layout/bulsia.py, which places the blocks' GDS in the top level, is not run while the blocks lack
# the chopped-mode parts, because it wires every port of their schematics
gds: setup
	@mkdir -p build/gds build/klayout/tmp
	@for cell in $(BLOCKS); do \
	  echo "$(KLAYOUT_ENV) klayout -zz -r layout/$$cell.py"; \
	  $(KLAYOUT_ENV) klayout -zz -r layout/$$cell.py || exit 1; \
	done

# the drawings of gm_core, summer and the top level lack the switches of the chopped mode, so gm_core
# and the top level are not extracted (nor given their n-well junctions by layout/wells.py) until they
# are drawn again; signoff/pending lists what that leaves open
layout: gds

# signoff drops the figures of a command bench that reads no netlist, so the rule figures gate here too
rules: gds
	@for cell in $(BLOCKS); do \
	  echo "python3 layout/rules.py build/gds/$$cell.gds --check"; \
	  python3 layout/rules.py build/gds/$$cell.gds --check || exit 1; \
	done

picture: gds
	python3 layout/picture.py

# the whole amplifier at tt, every bench once, nominal devices
# signoff sim drops a row's vicm points when --samples 0 is given, so offset names them again
typical: layout
	@for bench in $(BENCHES); do \
	  extra=""; [ $$bench = offset ] && extra="--at vicm=0.3,0.45"; \
	  signoff sim signoff/bulsia.toml $$bench --corner tt --samples 0 $$extra || exit 1; \
	done

unit: setup
	python3 -m pytest -q -p no:cacheprovider tests

signoff: layout
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

MODEL_BUILD ?= build/model
MODEL_PARAMS ?= model/params
MODEL_SPREAD ?= model/params/spread
MODEL_CASES := $(filter-out %/known.params,$(wildcard tests/cases/model/*.params))

# every bad parameter file names its fatal message on a "# expect:" line
model_test: setup
	@mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -s bulsia_tb -o $(MODEL_BUILD)/bulsia_tb model/bulsia.sv model/tb/bulsia_tb.sv
	vvp -n $(MODEL_BUILD)/bulsia_tb
	@[ -n "$(MODEL_CASES)" ] || { echo "model_test: no bad parameter file in tests/cases/model"; exit 1; }
	@for params in $(MODEL_CASES) tests/cases/model/absent.params; do \
	  expect=$$(sed -n 's/^# expect: //p' $$params 2>/dev/null); \
	  [ -n "$$expect" ] || expect="cannot open parameter file $$params"; \
	  iverilog -g2012 -s steps_tb -P steps_tb.PARAMS="\"$$params\"" -o $(MODEL_BUILD)/steps_bad \
	    model/bulsia.sv model/tb/steps_tb.sv || exit 1; \
	  if vvp -n $(MODEL_BUILD)/steps_bad > $(MODEL_BUILD)/steps_bad.log 2>&1; then \
	    echo "model_test: $$params was accepted"; exit 1; \
	  fi; \
	  grep -F "bulsia: " $(MODEL_BUILD)/steps_bad.log | grep -qF -- "$$expect" || { \
	    echo "model_test: $$params did not fail with: $$expect"; cat $(MODEL_BUILD)/steps_bad.log; exit 1; }; \
	  echo "model_test: refused $$params ($$expect)"; \
	done
	python3 model/spread.py check $(MODEL_SPREAD) $(MODEL_PARAMS) --build $(MODEL_BUILD)/spread

# runs outside CI; MODEL_PARAMS holds one parameter file per corner, written by the comparison bench
MODEL_RECORDS ?= build/runs/model_records

model_records: setup
	@mkdir -p $(MODEL_BUILD) $(MODEL_RECORDS)
	@corners=""; \
	for params in $(MODEL_PARAMS)/*.params; do \
	  [ -f "$$params" ] || { echo "model_records: no parameter file in $(MODEL_PARAMS)"; exit 1; }; \
	  corner=$$(basename $$params .params); corners="$$corners $$corner"; \
	  echo "== model records $$corner"; \
	  iverilog -g2012 -s transfer_tb -P transfer_tb.PARAMS="\"$$params\"" \
	    -P transfer_tb.RECORD="\"$(MODEL_RECORDS)/transfer_$$corner\"" -o $(MODEL_BUILD)/transfer_$$corner \
	    model/bulsia.sv model/tb/transfer_tb.sv || exit 1; \
	  vvp -n $(MODEL_BUILD)/transfer_$$corner || exit 1; \
	  iverilog -g2012 -s spectrum_tb -P spectrum_tb.PARAMS="\"$$params\"" \
	    -P spectrum_tb.RECORD="\"$(MODEL_RECORDS)/spectrum_$$corner.txt\"" -o $(MODEL_BUILD)/spectrum_$$corner \
	    model/bulsia.sv model/tb/spectrum_tb.sv || exit 1; \
	  vvp -n $(MODEL_BUILD)/spectrum_$$corner || exit 1; \
	done; \
	python3 model/records.py $(MODEL_RECORDS) $$corners

# regenerates the committed parameter files from the model bench at the three corners
model_params: layout
	signoff sim signoff/bulsia.toml model --corner tt,slow_cold,fast_hot,sf_hot --out build/runs/model
	@mkdir -p model/params
	@for corner in tt slow_cold fast_hot sf_hot; do \
	  cp build/runs/model/spec/model/$$corner/bulsia.params model/params/$$corner.params || exit 1; \
	done
	python3 model/spread.py params $(MODEL_SPREAD) $(MODEL_PARAMS)

# runs outside CI; the samples, their statistics and the low and high parameter files are committed in MODEL_SPREAD
# a missed row makes signoff sim exit 1, so its exit is ignored and spread.py checks that every sample ran
SPREAD_RUNS ?= build/runs/model_spread
SPREAD_CORNERS := tt,slow_cold,fast_hot,sf_hot
SPREAD_SAMPLES ?= 30
SPREAD_CORES ?= 2

model_spread: layout
	-signoff sim signoff/bulsia.toml offset --corner $(SPREAD_CORNERS) --samples $(SPREAD_SAMPLES) --at vicm=0.3,0.45 \
	  -j $(SPREAD_CORES) --out $(SPREAD_RUNS)/offset
	-signoff sim signoff/bulsia.toml cmrr --corner $(SPREAD_CORNERS) --samples $(SPREAD_SAMPLES) \
	  -j $(SPREAD_CORES) --out $(SPREAD_RUNS)/cmrr
	python3 model/spread.py statistics $(SPREAD_RUNS)/offset $(SPREAD_RUNS)/cmrr $(MODEL_SPREAD) \
	  --samples $(SPREAD_SAMPLES) --corners $(SPREAD_CORNERS)
	python3 model/spread.py params $(MODEL_SPREAD) $(MODEL_PARAMS)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit model_test logic_test rules signoff pending

# runs outside CI, recorded in doc/design_notes.rst
# the split names devices by their schematic names, so it runs on the schematic
noise_split: setup
	signoff sim benches/noise_split.toml noise_split --corner tt,slow_cold,fast_hot,sf_hot --schematic --out build/runs/noise_split

cmrr_200: layout
	signoff sim signoff/bulsia.toml cmrr --corner slow_cold --samples 200 --out build/runs/cmrr_200

# the supply row holds at tt alone, so at the crossings its figures are printed and not judged
crossings: layout
	signoff sim benches/crossings.toml function gain loop ac thd startup ssf headroom --corner $(CROSSINGS) --out build/runs/crossings
	-signoff sim benches/crossings.toml supply --corner $(CROSSINGS) --out build/runs/crossings/supply

startup_ramps: layout
	signoff sim benches/crossings.toml startup_ramp --corner tt,slow_cold,fast_hot,sf_hot,$(CROSSINGS) --out build/runs/startup_ramps

plots: layout model_records
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plots.py
	python3 doc/plots.py model

# abc hangs without TMPDIR and TERM
logic:
	TMPDIR=/tmp TERM=$${TERM:-dumb} yosys -q -c scripts/synth_chopclk.tcl

logic_test: setup
	python3 -m pytest -q -p no:cacheprovider tests/test_logic.py

# the chopped rows at tt, outside CI: one run takes about 50 minutes of one core
chopped: layout
	-signoff sim benches/chopped.toml chop_gain chop_offset --corner tt --out build/runs/chopped
