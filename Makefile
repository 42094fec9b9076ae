# ikaria: build, run and sign off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps demo test unit signoff clean

all: demo

# Python packages the measurement scripts import
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest

# whole circuit at typical, 0 dBm: VRECT, VREG and the reset state
demo: deps
	signoff sim signoff/ikaria.toml rf --corner tt --at pin_dbm=0 --samples 0

unit: deps
	$(PYTHON) -m pytest -q tests

# every configuration whole; SIGNOFF OPEN (all misses pending) passes
signoff: deps
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config; \
	done
	@echo "== open items (signoff/pending)"; cat signoff/pending

test: unit signoff

clean:
	rm -rf build
