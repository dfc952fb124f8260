# tafnotch

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO_BENCHES := func ac noise sp compress midcode stab kick ramp power
JOBS ?= $(shell nproc)

DRAWN := gm_pair tdac ai24 ai52
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CROSSINGS := x_ss_cold_bcs,x_ss_hot_bcs,x_ff_hot_low,x_ff_cold_wcs,x_ff_hot_wcs
SWEEP_BLOCKS := trap24 trap24_margins trap52 trap52_margins
CORNERS := tt,ss_hot,ss_cold,ff_cold
BLOCKER_LEVELS := -60,-50,-40,-30,-20
STABILITY_CROSSINGS := s_tt_lo_cold,s_tt_lo_hot,s_tt_hi_cold,s_tt_hi_hot,s_ss_lo_cold,s_ss_lo_hot,s_ss_hi_cold,s_ss_hi_hot,s_ff_lo_cold,s_ff_lo_hot,s_ff_hi_cold,s_ff_hi_hot

.PHONY: deps test pytest blocks traps signoff demo layout layout-png sweep stability results datasheet clean

# Python packages that the measurements import
deps:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy scikit-rf matplotlib pytest

test: pytest blocks signoff

# drawn leaves, into build/layout
layout:
	@mkdir -p build/layout
	@set -e; for cell in $(DRAWN); do \
	  klayout -zz -r layout/draw.py -rd cell=$$cell -rd out=build/layout; \
	done

pytest: deps
	@start=$$(date +%s); status=0; \
	$(PYTHON) -m pytest -v tests || status=$$?; \
	echo "pytest time: $$(( $$(date +%s) - start )) s"; exit $$status

# block benches that no row uses, at the typical corner; they print each signal
# device's margin above vdsat, which only the schematic names
blocks: deps
	@mkdir -p build
	@set -e; for run in "stage tt" "trap24 tt" "trap24_margins tt" "trap52 tt" "trap52_margins tt" "ref tt --at margins=1"; do \
	  set -- $$run; bench=$$1; corner=$$2; shift 2; \
	  echo "== signoff sim $$bench --corner $$corner --schematic --samples 0 $$*"; \
	  signoff sim signoff/tafnotch.toml $$bench --corner $$corner --schematic --samples 0 "$$@" > build/block-$$bench-$$corner.log 2>&1 || { cat build/block-$$bench-$$corner.log; exit 1; }; \
	  head -n 1 build/block-$$bench-$$corner.log | cut -c 1-400; \
	done

# committed snapshots of the drawn leaves
layout-png: layout
	@set -e; for cell in $(DRAWN); do \
	  klayout -zz -r layout/snapshot.py -rd gds=build/layout/$$cell.gds -rd png=doc/layout_$$cell.png; \
	done

# run every configuration whole; the last line of each is its verdict
signoff: deps layout
	@mkdir -p build
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  log=build/signoff-$$(basename $$config .toml).log; start=$$(date +%s); \
	  signoff run $$config | tee $$log; \
	  echo "signoff time, $$config: $$(( $$(date +%s) - start )) s"; \
	  $(PYTHON) .ci/times.py build/signoff/$$(basename $$config .toml) || true; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# the whole circuit at the typical corner, benches side by side, then one table
demo: deps layout
	signoff sim signoff/tafnotch.toml $(DEMO_BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/demo
	@cat build/demo/spec/table.md

# the trap sweeps, swing transients and device margins at every corner (outside CI)
traps: deps
	signoff sim signoff/tafnotch.toml trap24 trap24_swing trap24_margins --corner $(CORNERS) --schematic -j $(JOBS) --out build/traps24 | tee build/traps24.log
	signoff sim signoff/tafnotch.toml trap52 trap52_swing trap52_margins --corner $(CORNERS) --schematic -j $(JOBS) --out build/traps52 | tee build/traps52.log

# records too long for CI: each block's shortest bench at the corner crossings
# (doc/crossings.md), the model's notch against code and gain against coil Q
# (doc/model_sweep.md), the notch depth against blocker level (doc/blocker_sweep.md)
# the notch tolerance against a shunt at node D (doc/tolerance_scan.md), each
# trap's budget on node D as built (doc/trap_budget.md) and the reference currents
# that keep each target inside the DAC's codes (doc/ref_window.md)
sweep: deps layout
	-signoff sim sweep/crossings.toml $(SWEEP_BLOCKS) --corner $(CROSSINGS) --schematic --samples 0 -j $(JOBS) --out build/sweep-blocks > build/sweep-blocks.log 2>&1
	-signoff sim sweep/crossings.toml ref --corner $(CROSSINGS) --schematic --samples 0 --at margins=1 -j $(JOBS) --out build/sweep-ref > build/sweep-ref.log 2>&1
	-signoff sim sweep/crossings.toml stage --corner $(CROSSINGS) --schematic --samples 0 -j $(JOBS) --out build/sweep-stage > build/sweep-stage.log 2>&1
	-signoff sim sweep/crossings.toml ac --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/sweep > build/sweep.log 2>&1
	$(PYTHON) sweep/record.py doc/crossings.md build/sweep-blocks build/sweep-blocks.log build/sweep-ref build/sweep-ref.log build/sweep-stage build/sweep-stage.log build/sweep build/sweep.log
	-signoff sim signoff/tafnotch.toml model trap24 trap52 --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/sweep-model > build/sweep-model.log 2>&1
	$(PYTHON) sweep/model_record.py doc/model_sweep.md build/sweep-model build/sweep-model.log
	-signoff sim signoff/tafnotch.toml func --corner $(CORNERS) --samples 0 --at p_blocker=$(BLOCKER_LEVELS) -j $(JOBS) --out build/sweep-blocker > build/sweep-blocker.log 2>&1
	$(PYTHON) sweep/blocker.py doc/blocker_sweep.md build/sweep-blocker build/sweep-blocker.log
	-signoff sim signoff/tafnotch.toml tolerance --corner $(CORNERS) --samples 0 -j $(JOBS) --out build/sweep-tolerance > build/sweep-tolerance.log 2>&1
	$(PYTHON) -m sweep.tolerance_scan doc/tolerance_scan.md build/sweep-tolerance
	$(PYTHON) -m sweep.trap_budget doc/trap_budget.md build/sweep-tolerance
	-signoff sim sweep/crossings.toml trap_ref_window --corner $(CORNERS),$(CROSSINGS) --samples 0 -j $(JOBS) --out build/sweep-refwindow > build/sweep-refwindow.log 2>&1
	$(PYTHON) -m sweep.ref_window doc/ref_window.md build/sweep-refwindow

# stab, kick, ramp and both trap sweeps at every crossing of 1.08 and 1.32 V with
# -40 and 85 C at each process (doc/stability_crossings.md); about two hours on 8 cores
stability: deps layout
	-signoff sim sweep/stability.toml stab kick ramp trap24 trap52 --corner $(STABILITY_CROSSINGS) --samples 0 -j $(JOBS) --out build/stability > build/stability.log 2>&1
	$(PYTHON) sweep/stability_record.py doc/stability_crossings.md build/stability build/stability.log

# the README's results table, from the last signoff run
results:
	$(PYTHON) doc/results.py build/signoff/tafnotch

# the datasheet and its plots from the last signoff run
datasheet: deps build/signoff/tafnotch/report.json
	$(PYTHON) doc/datasheet.py build/signoff/tafnotch

# A sign-off run only when there is none. A failing run still goes on to the
# generator, because the datasheet states its verdict.
build/signoff/tafnotch/report.json:
	$(MAKE) layout
	-signoff run signoff/tafnotch.toml

clean:
	rm -rf build
