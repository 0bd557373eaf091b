# Habiq: LC loss-readout oscillator IP on IHP SG13G2.
# `make sim`  the whole circuit at typical: amplitude and readout current for each shunt
# `make test` what CI runs: the project's tests, the pending list, the drawn
#             blocks and the whole IP with their rule measurements and the
#             IP's LEF, then the whole sign-off of every configuration with
#             each bench's wall time and the summed run time
SHELL := /bin/bash
PY ?= python3
CONFIG := signoff/habiq.toml

.PHONY: sim test pytest signoff pending coil bench clean gds extract lef layout-png rules crossings trim reverse noise cost states

# signoff builds nothing: the blocks' layouts are built and extracted first
# (their extracted netlists are what every bench simulates).
sim: extract
	signoff sim $(CONFIG) readout --corner tt

test: pytest pending signoff

pytest:
	$(PY) -m pytest -q tests

# The whole sign-off of every configuration; the last line of each is its
# verdict (only SIGNOFF PASS is signed off). Two lanes side by side:
# signoff/habiq.toml, the long whole-circuit rows at every corner and then
# its two circuit faults, takes as many runs at once as the machine has
# cores (each fault reruns its bench with half of them); the drawn blocks'
# own configurations (core, whole IP, amplifier, bias block) take one more,
# one after the other, for about the first half of the run. So while they
# run, one simulation more than there are cores shares the machine, and
# each run's wall time then overstates its CPU time by up to an eighth on
# 8 cores (run J, with one core left to them instead, took 7351 s: the
# faults' reruns at 3 runs at once made a long tail). Each configuration's
# output is printed when the lanes are done. The target fails if any ends
# SIGNOFF FAIL or ERROR, or if a wall time or the readout spread cannot be
# read.
CORES := $(shell nproc)
LANE_B := 1
LANE_A := $(CORES)
BLOCK_CONFIGS = habiq_core habiq_top habiq_ea habiq_bias
signoff: extract rules lef
	@rc=0; start=$$(date +%s); mkdir -p build; rm -f build/signoff_*.rc build/signoff_*.log; \
	( for c in $(BLOCK_CONFIGS); do \
	    signoff run signoff/$$c.toml -j $(LANE_B) > build/signoff_$$c.log 2>&1; echo $$? > build/signoff_$$c.rc; \
	    echo "signoff/$$c.toml: done $$(( $$(date +%s) - start )) s after the start" >> build/signoff_$$c.log; \
	  done ) & \
	signoff run signoff/habiq.toml -j $(LANE_A) || rc=1; \
	echo "signoff/habiq.toml: $$(( $$(date +%s) - start )) s of wall time on $(LANE_A) cores"; \
	wait; \
	for c in $(BLOCK_CONFIGS); do \
	  cat build/signoff_$$c.log; [ "$$(cat build/signoff_$$c.rc 2>/dev/null)" = 0 ] || rc=1; \
	done; \
	echo "sign-off wall time: $$(( $$(date +%s) - start )) s on $(CORES) cores"; \
	$(PY) benches/post/walltimes.py build/signoff/habiq $(addprefix build/signoff/,$(BLOCK_CONFIGS)) || rc=1; \
	$(PY) benches/post/spread.py build/signoff/habiq offset iout_ua || rc=1; \
	exit $$rc

# The kit's latch-up (LU.b) and wide-metal spacing rules measured on each
# drawn block and on the whole IP by the project's own script.
rules: gds
	@for c in habiq_core habiq_ea habiq_bias habiq; do \
	  $(PY) layout/rules.py build/gds/$$c.gds --cell $$c || exit 1; \
	done

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

coil:
	$(PY) model/coil.py

# The start-up bench's seeded noise waveform (benches/startup_noise.sp,
# generated and committed beside its generator)
noise:
	$(PY) benches/noise_pwl.py

# Each corner's settled state, where the whole-circuit benches start
# (benches/states.sp, generated and committed beside its generator): the
# readout bench at the four corners of signoff/habiq.toml (STATES_JOBS runs
# at once), then benches/states.py on their records. Rerun it whenever the
# circuit changes. Each of the bench's runs starts from the states.sp it
# replaces, so they run here STATES_RUN long, not the bench's 0.8 us: a
# variant of the deck (and of the configuration that names it) under
# build/states_deck/, as the cost target's; the records are judged over
# their last 0.5 us either way, from 1.5 us after the start, so the new states
# do not hang on the old ones. Each record must have settled there for its
# values to be taken.
STATES_CORNERS := tt,ss_hot,ss_cold,ff_cold
STATES_JOBS ?= 4
STATES_RUN := 2u
states: extract
	mkdir -p build/states_deck
	sed -e 's/^\.param t_run=.*/.param t_run=$(STATES_RUN)/' benches/readout.sp > build/states_deck/readout_states.sp
	grep -q '^\.param t_run=$(STATES_RUN)$$' build/states_deck/readout_states.sp
	sed -e 's#benches/readout.sp#build/states_deck/readout_states.sp#' -e '/^name = "readout"/,/^minutes/s/^minutes = .*/minutes = 60/' $(CONFIG) > build/states_deck/habiq_states.toml
	signoff sim build/states_deck/habiq_states.toml readout --corner $(STATES_CORNERS) -j $(STATES_JOBS) --out build/states
	$(PY) benches/states.py build/states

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

# The cost of one whole-circuit microsecond: the readout deck's run at 600 ohm
# alone, 0.2 us, at tt (about 7000 accepted time points), with ngspice's
# resource figures (rusage all): its analysis time over its accepted time
# points, so that two netlists can be compared per time point (build/cost/,
# not committed).
cost: extract
	mkdir -p build/cost
	sed -e 's/^\.param t_run=.*/.param t_run=0.2u/' -e 's/^foreach rsh .*/foreach rsh 600/' \
	  -e 's/^\( *\)tran .*/&\n\1rusage all/' -e '/^ *wrdata/d' -e '/whole_us.sp/d' benches/readout.sp > build/cost/readout02.sp
	sed -e 's#benches/readout.sp#build/cost/readout02.sp#' -e '/^post = "python3 benches\/post\/meas.py readout"/d' $(CONFIG) > build/cost/habiq_cost.toml
	signoff sim build/cost/habiq_cost.toml readout --corner tt --out build/cost/run > build/cost/sim.log 2>&1 || true
	@grep -E "Accepted timepoints|Transient iterations =|Total analysis time" build/cost/run/spec/readout/tt/run.log || \
	  { echo "make cost: the run printed no resource figures (build/cost/run/spec/readout/tt/run.log)" >&2; exit 1; }

# The drawn blocks: build/gds/CELL.gds from layout/core.py, layout/ea.py and
# layout/bias.py (klayout.db and the kit's PCells, helpers in layout/draw.py),
# then the whole IP, build/gds/habiq.gds, from layout/top.py, which places
# the three and wires them. signoff builds nothing, so run this before its
# drc and lvs.
KLPY ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
BLOCKS = core:habiq_core ea:habiq_ea bias:habiq_bias top:habiq
# The kit's PCell library writes preprocessed modules into the temp folder
# under fixed names, so two builds at once (two faults built side by side)
# would read each other's half-written files: each build gets its own.
gds:
	mkdir -p build/gds
	@for b in $(BLOCKS); do \
	  tmp=$$(mktemp -d); echo "layout/$${b%%:*}.py -> build/gds/$${b#*:}.gds"; \
	  KLAYOUT_PATH=$(KLAYOUT_KIT) TMPDIR=$$tmp $(KLPY) layout/$${b%%:*}.py build/gds/$${b#*:}.gds; \
	  rc=$$?; rm -rf "$$tmp"; [ $$rc = 0 ] || exit $$rc; \
	done

# The netlists that the benches simulate: Magic's extraction of each block's
# GDS and of the whole IP's (by signoff extract, which also runs each LVS
# match and fails on a mismatch), each transistor's fingers then merged into
# one device (layout/merge_fingers.py); the configurations name them as
# `extracted`.
extract: gds
	signoff extract layout/extract.toml habiq_core habiq_ea habiq_bias
	signoff extract layout/extract_top.toml habiq
	@for c in habiq_core habiq_ea habiq_bias habiq; do \
	  $(PY) layout/merge_fingers.py build/extracted/$$c.spice build/extracted/$$c.merged.spice || exit 1; \
	done

# The whole IP's abstract for an integrator, build/lef/habiq.lef, written
# from its GDS by layout/lef.py (built, not committed); signoff's lef check
# judges it (signoff/habiq_top.toml).
lef: gds
	mkdir -p build/lef
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLPY) layout/lef.py build/gds/habiq.gds build/lef/habiq.lef

# Pictures of the drawn core and of the whole IP, 800 px wide
layout-png: gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLPY) layout/png.py build/gds/habiq_core.gds doc/habiq_core_layout.png 800
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLPY) layout/png.py build/gds/habiq.gds doc/habiq_layout.png 800

# Each block's shortest bench once at the crossings (benches/crossings.toml),
# outside CI; the results are recorded in doc/crossings.md.
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_hot_bcs,ff_cold_wcs,sf_hot_lv,fs_cold_lv
crossings: extract
	mkdir -p build
	set -o pipefail; signoff sim benches/crossings.toml detector mirror bias_start readout --corner $(CROSSINGS) 2>&1 | tee build/crossings.log

# A target leaving (the shunt released from 200 to 600 ohm, and from 100 ohm
# to open) at ramp times from 10 ns to 1 us, outside CI
# (benches/reverse.toml); the results are recorded in doc/datasheet.md.
REVERSE_TR := 10n,100n,300n,1u
reverse: extract
	mkdir -p build
	set -o pipefail; signoff sim benches/reverse.toml reverse --corner tt,ff_cold --at tr=$(REVERSE_TR) \
	  --out build/reverse/in_range 2>&1 | tee build/reverse_in_range.log
	set -o pipefail; signoff sim benches/reverse.toml reverse --corner tt,ff_cold --at tr=10n,1u \
	  --at rsh_from=100 --at rsh_to=1e9 --out build/reverse/out_of_range 2>&1 | tee build/reverse_out_of_range.log

# The datasheet's figures (doc/*.png but the layout picture) and its rows
# (doc/datasheet_rows.md), from the folders that `make signoff` leaves in
# build/signoff; RUN names that run: make datasheet RUN="run G, clean clone of abc1234"
.PHONY: datasheet
datasheet:
	@[ -n "$$RUN" ] || { echo 'make datasheet: name the run, e.g. make datasheet RUN="run G, clean clone of abc1234"' >&2; exit 2; }
	$(PY) benches/post/datasheet.py --run "$$RUN"

clean:
	rm -rf build
