# THD of the filter on transistors against the model, into doc/thd.rst
# The transient at half its step runs about 50 minutes on one core, so it stays outside CI.
# THD_ONLY=tran,tran_half runs only those plans (of tran, tran_half, tran_tol, tran_quarter, static and model); the
# record reads the others' kept runs.
THD_ONLY ?=

.PHONY: thd thd-report
thd: $(VENV_READY)
	$(PYTHON) tools/thd.py --jobs 2 $(if $(THD_ONLY),--only $(THD_ONLY))

# the record again from the kept runs
thd-report: $(VENV_READY)
	$(PYTHON) tools/thd.py --report

# Source of the dynamic second harmonic: one OTA's Gm delay against vd and its second harmonic in a
# transient, on the extracted OTA and on copies of ip/ota.sp with one part changed, into
# build/hd2_source/result.json. About 40 minutes on two cores at tt; HD2_SOURCE_FLAGS="--only PLAN,... --corner C".
HD2_SOURCE_FLAGS ?=

.PHONY: hd2-source
hd2-source: $(VENV_READY)
	$(PYTHON) tools/hd2_source.py $(HD2_SOURCE_FLAGS)
