# Habiq: LC loss-readout oscillator IP on IHP SG13G2.
# `make sim`  the whole circuit at typical: amplitude and readout current for each shunt
# `make test` what CI runs: the project's tests, the pending list, then the whole sign-off
SHELL := /bin/bash
PY ?= python3
CONFIG := signoff/habiq.toml

.PHONY: sim test pytest signoff pending coil bench clean gds layout-png

sim:
	signoff sim $(CONFIG) readout --corner tt

test: pytest pending signoff

pytest:
	$(PY) -m pytest -q tests

# The whole sign-off; its last line is the verdict (only SIGNOFF PASS is signed off).
# It exits non-zero on SIGNOFF FAIL or ERROR.
signoff:
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending: open items =="
	@cat signoff/pending

coil:
	$(PY) model/coil.py

# One bench at one corner while designing: make bench B=stab C=ss_cold
B ?= readout
C ?= tt
bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

# The drawn core: build/gds/habiq_core.gds from layout/core.py (klayout.db and
# the kit's PCells). signoff builds nothing, so run this before its drc and lvs.
KLPY ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
gds:
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLPY) layout/core.py build/gds/habiq_core.gds

# A picture of the drawn core, 800 px wide
layout-png: gds
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLPY) layout/png.py build/gds/habiq_core.gds doc/habiq_core_layout.png 800

clean:
	rm -rf build
