# THD of the filter on transistors against the model, at tt, slow_cold and fast_hot, into doc/thd.rst
# The transients run 25 to 50 minutes each on one core, so they stay outside CI.
# A plan is KIND@CORNER: tran, tran_quarter, static and model at tt, slow_cold and fast_hot, and the
# checks tran_half and tran_tol at tt alone. THD_ONLY=tran@slow_cold,model runs that plan and the model
# at every corner; the record reads the other plans' kept runs, and the one-OTA runs of make hd2-source
# (build/hd2_source/result.json) for the source of the dynamic second harmonic.
THD_ONLY ?=
THD_JOBS ?= 4

.PHONY: thd thd-report
thd: $(VENV_READY)
	$(PYTHON) tools/thd.py --jobs $(THD_JOBS) $(if $(THD_ONLY),--only $(THD_ONLY))

# the record again from the kept runs
thd-report: $(VENV_READY)
	$(PYTHON) tools/thd.py --report

# Source of the dynamic second harmonic: one OTA's Gm delay against vd and its second harmonic in a
# transient, on the extracted OTA and on copies of ip/ota.sp and ip/ota_core.sp with one part changed, into
# build/hd2_source/result.json. About 40 minutes on two cores at tt; HD2_SOURCE_FLAGS="--only PLAN,... --corner C".
HD2_SOURCE_FLAGS ?=

.PHONY: hd2-source
hd2-source: $(VENV_READY)
	$(PYTHON) tools/hd2_source.py $(HD2_SOURCE_FLAGS)
