# Habiq: LC loss-readout oscillator IP on IHP SG13G2.
# `make sim`  the whole circuit at typical: amplitude and readout current for each shunt
# `make test` what CI runs: the project's tests, the pending list, then the whole sign-off
SHELL := /bin/bash
PY ?= python3
CONFIG := signoff/habiq.toml

.PHONY: sim test pytest signoff pending coil bench clean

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

clean:
	rm -rf build
