# bauxite-biquad

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test pytest signoff gaincell clean
all: sim

# ac bench at tt: fc, Q and DC gain at each IY/IX
sim:
	signoff sim signoff/biquad.toml ac --corner tt --out build/sim -j 1

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole. OPEN passes (exit 0), FAIL and ERROR stop make.
signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# OTA gain-cell arrays
gaincell:
	$(PYTHON) ip/gen_gaincell.py

clean:
	rm -rf build spec

include mk/gmid.mk
include mk/records.mk
