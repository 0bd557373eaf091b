# Habiq: LC loss-readout oscillator IP on IHP SG13G2.
# `make sim`  the whole circuit at typical: amplitude and readout current for each shunt
# `make test` what CI runs: the project's tests, the pending list, the drawn
#             core and its rule measurements, then the whole sign-off of both
#             configurations with each bench's wall time
SHELL := /bin/bash
PY ?= python3
CONFIG := signoff/habiq.toml

.PHONY: sim test pytest signoff pending coil bench clean gds extract layout-png rules crossings trim

# signoff builds nothing: the core's layout is built and extracted first (its
# extracted netlist is what every bench simulates).
sim: extract
	signoff sim $(CONFIG) readout --corner tt

test: pytest pending signoff

pytest:
	$(PY) -m pytest -q tests

# The whole sign-off of each configuration; the last line of each is its
# verdict (only SIGNOFF PASS is signed off). The two run side by side, so
# that the core's four start-up runs fill the cores the long runs of
# habiq.toml leave idle; the core's output is printed after habiq.toml's.
# The target fails if either ends SIGNOFF FAIL or ERROR, or if a wall time
# or the readout spread cannot be read.
signoff: extract rules
	@rc=0; start=$$(date +%s); rm -f build/signoff_core.rc; \
	( signoff run signoff/habiq_core.toml > build/signoff_core.log 2>&1; echo $$? > build/signoff_core.rc; \
	  echo "signoff/habiq_core.toml: $$(( $$(date +%s) - start )) s of wall time" >> build/signoff_core.log ) & \
	signoff run signoff/habiq.toml || rc=1; \
	echo "signoff/habiq.toml: $$(( $$(date +%s) - start )) s of wall time"; \
	wait; cat build/signoff_core.log; \
	[ "$$(cat build/signoff_core.rc 2>/dev/null)" = 0 ] || rc=1; \
	$(PY) benches/post/walltimes.py build/signoff/habiq build/signoff/habiq_core || rc=1; \
	$(PY) benches/post/spread.py build/signoff/habiq offset iout_ua || rc=1; \
	exit $$rc

# The kit's latch-up (LU.b) and wide-metal spacing rules measured on the
# drawn core by the project's own script.
rules: gds
	$(PY) layout/rules.py build/gds/habiq_core.gds --cell habiq_core

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

coil:
	$(PY) model/coil.py

# The one-point trim at typical (model/trim.toml, generated and committed):
# the model bench at tt, then model/trim.py on what it printed. The model
# bench applies the trim unchanged at every corner (trim_err_pct).
trim: extract
	signoff sim $(CONFIG) model --corner tt --out build/signoff/trim
	$(PY) model/trim.py build/signoff/trim/spec/model/tt/command.log model/trim.toml

# One bench at one corner while designing: make bench B=stab C=ss_cold
B ?= readout
C ?= tt
bench: extract
	signoff sim $(CONFIG) $(B) --corner $(C)

# The drawn core: build/gds/habiq_core.gds from layout/core.py (klayout.db and
# the kit's PCells). signoff builds nothing, so run this before its drc and lvs.
KLPY ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
# The kit's PCell library writes preprocessed modules into the temp folder
# under fixed names, so two builds at once (two faults built side by side)
# would read each other's half-written files: each build gets its own.
gds:
	mkdir -p build/gds
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KLAYOUT_KIT) TMPDIR=$$tmp $(KLPY) layout/core.py build/gds/habiq_core.gds; \
	rc=$$?; rm -rf "$$tmp"; exit $$rc

# The netlist that the benches simulate: Magic's extraction of the GDS (by
# signoff extract, which also runs the LVS match and fails on a mismatch),
# each transistor's fingers then merged into one device
# (layout/merge_fingers.py); the configurations name it as `extracted`.
extract: gds
	signoff extract layout/extract.toml habiq_core
	$(PY) layout/merge_fingers.py build/extracted/habiq_core.spice build/extracted/habiq_core.merged.spice

# A picture of the drawn core, 800 px wide
layout-png: gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLPY) layout/png.py build/gds/habiq_core.gds doc/habiq_core_layout.png 800

# Each block's shortest bench once at the crossings (benches/crossings.toml),
# outside CI; the results are recorded in doc/crossings.md.
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs,sf_hot_lv,fs_cold_lv
crossings: extract
	mkdir -p build
	set -o pipefail; signoff sim benches/crossings.toml detector mirror bias_start readout --corner $(CROSSINGS) 2>&1 | tee build/crossings.log

# The datasheet's figures (doc/*.png but the layout picture) and its rows
# (doc/datasheet_rows.md), from the folders that `make signoff` leaves in
# build/signoff; RUN names that run: make datasheet RUN="run G, clean clone of abc1234"
.PHONY: datasheet
datasheet:
	@[ -n "$$RUN" ] || { echo 'make datasheet: name the run, e.g. make datasheet RUN="run G, clean clone of abc1234"' >&2; exit 2; }
	$(PY) benches/post/datasheet.py --run "$$RUN"

clean:
	rm -rf build
