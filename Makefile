# bauxite-biquad

# The venv is made with the python3 found before its own bin goes first on PATH.
SYSTEM_PYTHON := $(shell command -v python3)
VENV := build/venv
VENV_READY := $(VENV)/requirements.txt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR := $(CURDIR)/build/pip-cache

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv sim test pytest signoff gaincell clean
all: sim

# Python packages, pinned, in a venv of the build so that HOME is never used
venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	@test -n "$(SYSTEM_PYTHON)" || { echo "make: python3 is not installed" >&2; exit 1; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# ac bench at tt: fc, Q and DC gain at each IY/IX, on the filter with four extracted OTAs
sim: extract
	signoff sim signoff/biquad.toml ac --corner tt --out build/sim -j 1

test: pytest rules signoff

pytest: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

# Every configuration, whole, all at once, each into its own log, printed in turn when all end.
# OPEN passes (exit 0), FAIL and ERROR stop make. The drawn OTA signs off on its own extraction,
# so that is built first. One run's tail would leave most cores idle, so the runs share them.
signoff: extract
	@mkdir -p build/runs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.rc ) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/runs/$$name.log; \
	  test "$$(cat build/runs/$$name.rc)" = 0 || failed=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$failed

# OTA gain-cell arrays
gaincell: $(VENV_READY)
	$(PYTHON) ip/gen_gaincell.py

clean:
	rm -rf build spec

include mk/gmid.mk
gmid: $(VENV_READY)

# LU.b and wide-metal spacing on the drawn OTA
.PHONY: rules
rules: gds
	$(PYTHON) layout/rules.py build/gds/ota.gds --top ota

# OTA layout: build/gds/ota.gds and doc/ota_layout.png
.PHONY: gds
gds: $(VENV_READY)
	$(PYTHON) layout/ota.py

# Extracted OTA with selft=0 on every npn13G2, and the gain-cell wire capacitance against its budget
.PHONY: extract
extract: gds
	signoff extract signoff/ota.toml ota -D own_extraction=
	$(PYTHON) tools/selft.py build/extracted/ota.spice build/extracted/ota_selft.spice
	$(PYTHON) tools/wirecap.py build/extracted/ota_selft.spice

# Loop margin and tracking with the n-well capacitance of M1 and M2 on S1 and S2 (outside CI)
.PHONY: nwell
nwell: extract
	$(PYTHON) tools/nwell.py

include mk/records.mk
include mk/thd.mk
include mk/datasheet.mk
