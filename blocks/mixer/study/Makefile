# ----------------------------------------------------------------------
# Makefile    mixer study at schematic level
# ----------------------------------------------------------------------

SHELL   := /bin/bash
PYTHON  ?= $(or $(PYTHON_EXE),python3)
WORKERS ?= 6

.PHONY: gm gm-map gm-sweep gm-select gm-fit gm-two-tone headroom ron floor bands levers \
        backend compression crossings region sizing

# Tables land in build/study/ at the repository root
gm: gm-map gm-sweep gm-select gm-fit gm-two-tone headroom ron

gm-map:
	$(PYTHON) study.py map

gm-sweep:
	$(PYTHON) study.py sweep

gm-select:
	$(PYTHON) study.py select

gm-fit:
	$(PYTHON) study.py fit

gm-two-tone:
	$(PYTHON) study.py two-tone

headroom:
	$(PYTHON) study.py headroom

ron:
	$(PYTHON) study.py ron

region:
	$(PYTHON) study.py region

# Auxiliary sizing on the whole core's iip3 deck at the study's five corners
sizing:
	$(PYTHON) sizing.py run --workers $(WORKERS)
	$(PYTHON) sizing.py table

# IIP3 bench floor against its cost, and the bypass lever on conv and bw
floor:
	$(PYTHON) floor.py run --workers $(WORKERS)
	$(PYTHON) floor.py table

# The five readings of each setting of the iip3 bench, and the band table
bands:
	$(PYTHON) floor.py run --bands --workers $(WORKERS)
	$(PYTHON) floor.py table --bands

levers:
	$(PYTHON) levers.py --workers $(WORKERS)

# The core against ideal TIAs and one TIA alone, with the quads' source
# resistance and the OTA's loop in place
backend:
	$(PYTHON) backend.py run --workers $(WORKERS)
	$(PYTHON) backend.py source --workers 3
	$(PYTHON) backend.py table

# One tone stepped up from -31 dBm, and two tones at -31 and -19 dBm
compression:
	$(PYTHON) backend.py compression --workers $(WORKERS)
	$(PYTHON) backend.py table

# conv at the slow-cold and fast-hot crossings
crossings:
	$(PYTHON) backend.py crossings --workers 2
	$(PYTHON) backend.py table
