# ----------------------------------------------------------------------
# Makefile    REDPAL layouts, checks, sign-off and tests
# ----------------------------------------------------------------------

SHELL     := /bin/bash
PYTHON    ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT  ?= /opt/pdk
export PDK_ROOT

GALLERY   := nfet_min nfet_f4 nfet_stack pfet_min pfet_f6 pair_nfet pair_pfet \
             pair_nfet_rows pair_nfet_odd mirror_nfet_1to4 mirror_pfet_122 array_nfet_8x8
GDS       := $(GALLERY:%=build/gds/%.gds)
LIBRARY   := $(wildcard redpal/*.py redpal/*/*.py) gallery/common.py
CONFIGS   := gallery mixer dac

.PHONY: all setup gds gallery mixer dac signoff check-guard-rings test unit study floor backend \
        bench-library

all: setup gds signoff

# ----------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .[test]

# ----------------------------------------------------------------------
# Layouts
# ----------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: gallery/%.py $(LIBRARY)
	cd gallery && $(PYTHON) $*.py

# ----------------------------------------------------------------------
# Own checks
# ----------------------------------------------------------------------

check-guard-rings: $(GDS)
	$(PYTHON) checks/guard_rings.py $(GDS)

# ----------------------------------------------------------------------
# Sign-off, one configuration per block
# ----------------------------------------------------------------------

gallery: $(GDS)
	signoff run signoff/gallery.toml

mixer:
	signoff run signoff/mixer.toml

dac:
	signoff run signoff/dac.toml

# Runs every configuration, prints each run's CPU time, and fails at the
# end if any run ended in FAIL or ERROR (signoff exits non-zero then).
signoff: $(GDS)
	@failed=""; \
	for config in $(CONFIGS); do \
		TIMEFORMAT="cpu $$config: %U s user, %S s system, %R s elapsed"; \
		time signoff run signoff/$$config.toml || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

# ----------------------------------------------------------------------
# Mixer study, outside CI
# ----------------------------------------------------------------------

study:
	$(MAKE) -C blocks/mixer/study gm

floor:
	$(MAKE) -C blocks/mixer/study floor levers

backend:
	$(MAKE) -C blocks/mixer/study backend compression crossings

# ----------------------------------------------------------------------
# Library benchmark against Magic's generators, outside CI
# ----------------------------------------------------------------------

bench-library:
	$(PYTHON) bench/library.py

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

test: unit signoff
