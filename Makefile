PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all tables rtl gate_level flow fd_flow layout test pytest signoff channel crossings reltol offsets fd_offsets pairs datasheet clean

all: tables rtl gate_level layout

# GM/ID TABLES
tables: build/gmid/sg13_hv_nmos_tt.csv

build/gmid/sg13_hv_nmos_tt.csv: foster_mux/gmid.py foster_mux/kit.py
	$(PYTHON) -m foster_mux.gmid build --out build/gmid

# SEQUENCER FOR D_COSIM
# Both tops share the core in rtl/sequencer.sv.
rtl: build/rtl/sequencer.vvp build/rtl/fd_sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv foster_mux/logic.py
	$(PYTHON) -m foster_mux.logic build

build/rtl/fd_sequencer.vvp: rtl/sequencer.sv rtl/fd_sequencer.sv foster_mux/logic.py
	$(PYTHON) -m foster_mux.logic build --mode differential

# GATE-LEVEL SEQUENCER FOR PD AND THE RESET TEST
gate_level: build/gate_level/sequencer_gl.spice build/gate_level/fd_sequencer_gl.spice

build/gate_level/sequencer_gl.spice: rtl/sequencer.sv cells/sequencer.spice foster_mux/gate_level.py
	$(PYTHON) -m foster_mux.gate_level build

build/gate_level/fd_sequencer_gl.spice: rtl/sequencer.sv rtl/fd_sequencer.sv cells/fd_sequencer.spice foster_mux/gate_level.py
	$(PYTHON) -m foster_mux.gate_level build --mode differential

# SEQUENCER THROUGH THE OPENROAD FLOW, AS THE SEQ_FLOW AND FD_SEQ_FLOW BENCHES RUN IT
flow:
	flow/run.sh

fd_flow:
	flow/run.sh fd_sequencer

# DRAWN BLOCKS
# One gdstk script a block in layout/, beside the shared primitives and the picture renderer.
DRAWN := $(basename $(notdir $(filter-out layout/draw.py layout/render.py,$(wildcard layout/*.py))))

layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/draw.py cells/%.spice
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $(PYTHON) layout/$*.py

# MAIN JOB: WHOLE CHANNEL AT TYPICAL
channel: all
	signoff sim signoff/foster_mux.toml scan --corner tt

# CROSSINGS, OUTSIDE CI
# One job a bench, its corners one after another, so no two runs share a folder. Use make -j4.
CROSSING_BENCHES := gain loop headroom startup switches powerseq pd sequence
CROSSING_CORNERS := ss_cold_3v6 ff_hot_3v0 ss_hot_bcs ff_cold_wcs sf_hot fs_hot

crossings: all
	@$(MAKE) --no-print-directory $(CROSSING_BENCHES:%=build/crossings/%.log)
	@grep -h "^row" build/crossings/*.log

build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
		signoff sim crossings/foster_mux_crossings.toml $* --corner $$corner || echo "row $*: failed to run at $$corner"; \
	done > $@ 2>&1

FORCE:

# TOLERANCE AND MISMATCH RECORDS, OUTSIDE CI
reltol: all
	@mkdir -p build/reltol
	sed 's/reltol=1e-4/reltol=1e-5/' benches/scan.sp > build/reltol/scan_tight.sp
	grep -q 'reltol=1e-5' build/reltol/scan_tight.sp
	signoff sim crossings/reltol.toml scan_tight --corner ss_cold > build/reltol/tight.log 2>&1
	signoff sim signoff/foster_mux.toml scan --corner ss_cold > build/reltol/normal.log 2>&1
	@grep -h "settle_ns" build/reltol/*.log

offsets: all
	@mkdir -p build/offsets
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/foster_mux.toml offset --corner $$corner --samples 40 > build/offsets/$$corner.log 2>&1; \
	done
	@grep -h "offset" build/offsets/*.log

fd_offsets: all
	@mkdir -p build/fd_offsets
	for corner in ss_cold ff_hot; do \
		signoff sim signoff/foster_mux_fd.toml fd_offset --corner $$corner --samples 40 --out build/fd_offsets/$$corner \
			> build/fd_offsets/$$corner.log 2>&1; \
	done
	@grep -h "offset" build/fd_offsets/*.log

# DATASHEET, OUTSIDE CI
# Tables and plots from the runs left under build/signoff. DATASHEET_RUNS names the folders that
# hold spec/values.csv (the whole run by default), and the drawn areas come from the drawn blocks'
# own run folders beside it.
DATASHEET_RUNS ?= build/signoff/foster_mux
DRAWN_RUNS ?= build/signoff

datasheet:
	$(PYTHON) -m foster_mux.plots $(if $(OFFSET_VALUES),--offsets $(OFFSET_VALUES))
	$(PYTHON) -m foster_mux.datasheet $(addprefix --run ,$(DATASHEET_RUNS)) --drawn-runs $(DRAWN_RUNS) $(if $(DATASHEET_SOURCE),--source "$(DATASHEET_SOURCE)")

# CHANNEL-SWITCH PAIRS FROM THE MODEL, OUTSIDE CI
# Each corner's parameters come from the model bench's block simulations, one corner at a time.
PAIR_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

pairs: all
	@mkdir -p build/pairs
	@set -e; for corner in $(PAIR_CORNERS); do \
		rm -f build/pairs/$$corner.json; \
		signoff sim signoff/foster_mux.toml model_params --corner $$corner > build/pairs/$$corner.log 2>&1; \
		cp build/signoff/foster_mux.sim.model_params/spec/model_params/$$corner/model_parameters.json build/pairs/$$corner.json; \
	done
	$(PYTHON) -m foster_mux.model pairs $(PAIR_CORNERS:%=build/pairs/%.json) --csv doc/model_pairs.csv

# CI
test: all pytest signoff
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

# Two configurations run at a time, the whole single-ended channel beside the rest, each with
# its own log, printed whole when it ends.
SIGNOFF_LOGS := $(CONFIGS:signoff/%.toml=build/signoff-%.log)

signoff:
	@$(MAKE) --no-print-directory -j2 $(SIGNOFF_LOGS)

build/signoff-%.log: FORCE
	@mkdir -p build
	@signoff run signoff/$*.toml > $@ 2>&1; status=$$?; \
		echo "== signoff run signoff/$*.toml"; cat $@; \
		[ $$status -eq 0 ] && tail -n 1 $@ | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

clean:
	rm -rf build
