PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables rtl layout test pytest signoff channel clean

all: tables rtl layout

# GM/ID TABLES
tables: build/gmid/sg13_hv_nmos_tt.csv

build/gmid/sg13_hv_nmos_tt.csv: foster_mux/gmid.py foster_mux/kit.py
	$(PYTHON) -m foster_mux.gmid build --out build/gmid

# SEQUENCER FOR D_COSIM
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv foster_mux/logic.py
	$(PYTHON) -m foster_mux.logic build

# DRAWN OTA CORE
layout: build/gds/ota_core.gds

build/gds/ota_core.gds: layout/ota_core.py cells/ota_core.spice
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $(PYTHON) layout/ota_core.py

# MAIN JOB: WHOLE CHANNEL AT TYPICAL
channel: all
	signoff sim signoff/foster_mux.toml scan --corner tt

# CI
test: all pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'; \
	done

clean:
	rm -rf build
