# gm/ID design tables
.PHONY: gmid
gmid:
	python3 tools/gmid.py
