# Records outside CI: crossings, mismatch, the second DC solution and the offset split
.PHONY: crossings mismatch latch offset-groups rails

# each block's shortest benches at the crossing points, into doc/crossings.rst
crossings:
	$(PYTHON) tools/crossings.py --jobs 4

# 300 offset samples at IY/IX = 0.1 and 1, 30 filter ac samples, into doc/mismatch.rst
mismatch:
	$(PYTHON) tools/mismatch.py --jobs 4

# the filter started on the second DC solution, slow_cold, 40 us
latch:
	$(PYTHON) tools/latch.py

# offset with mismatch on one device group at a time
offset-groups:
	$(PYTHON) tools/offset_groups.py --samples 100 --jobs 4

# biquad_fd started with its node pairs at a rail (doc/fd-startup.rst)
rails:
	$(PYTHON) tools/rails.py
