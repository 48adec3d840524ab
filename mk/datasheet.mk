# The datasheet, doc/datasheet.md, and its plots
.PHONY: datasheet schematic-run

SIGNOFF_JOBS ?= 3
DATASHEET_FLAGS ?=

# The schematic column: the filter on the schematic OTA with the wire-load estimates it had
# before it was drawn, whole, into build/signoff/biquad-schematic
schematic-run: $(VENV_READY)
	$(PYTHON) tools/schematic_run.py -j $(SIGNOFF_JOBS)

# From the whole runs of signoff/biquad.toml and of schematic-run, and the records in doc/.
# DATASHEET_FLAGS=--partial makes a development copy from incomplete runs.
datasheet: $(VENV_READY)
	$(PYTHON) tools/datasheet.py build/signoff/biquad build/signoff/biquad-schematic $(DATASHEET_FLAGS)
