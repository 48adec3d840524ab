# THD of the filter on transistors against the model, into doc/thd.rst
# The transient runs about an hour on two cores, so it stays outside CI.
.PHONY: thd
thd: $(VENV_READY)
	$(PYTHON) tools/thd.py --jobs 2
