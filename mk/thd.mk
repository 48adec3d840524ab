# THD of the filter on transistors against the model, into doc/thd.rst
