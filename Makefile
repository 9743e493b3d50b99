PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := function gain cmrr offset ac loop ssf startup thd supply noise
CROSSINGS := ss_cold_low_bcs,ff_hot_low,tt_bcs,tt_wcs
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_HOME=$(CURDIR)/build/klayout

.PHONY: setup layout rules picture typical test unit signoff pending cmrr_200 crossings startup_ramps

setup:
	@bash scripts/setup.sh

layout: setup
	@mkdir -p build/gds build/klayout
	$(KLAYOUT_ENV) klayout -zz -r layout/gm_core.py

# signoff drops the figures of a command bench that reads no netlist, so the rule figures gate here too
rules: layout
	python3 layout/rules.py --check

picture: layout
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

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit rules signoff pending

# runs outside CI, recorded in doc/design_notes.rst
cmrr_200: layout
	signoff sim signoff/bulsia.toml cmrr --corner slow_cold --samples 200 --out build/runs/cmrr_200

# the supply row holds at tt alone, so at the crossings its figures are printed and not judged
crossings: layout
	signoff sim benches/crossings.toml function gain loop ac thd startup ssf --corner $(CROSSINGS) --out build/runs/crossings
	-signoff sim benches/crossings.toml supply --corner $(CROSSINGS) --out build/runs/crossings/supply

startup_ramps: layout
	signoff sim benches/crossings.toml startup_ramp --corner tt,slow_cold,fast_hot,$(CROSSINGS) --out build/runs/startup_ramps
