# Drawn core: GDS from the kit's PCells, and the PNG for the datasheet

PYTHON_EXE ?= python3

.PHONY: layout layout-rules

layout:
	$(PYTHON_EXE) layout/rf_core.py

layout-rules: layout
	$(PYTHON_EXE) scripts/layout_rules.py build/layout/rf_core.gds
