# ----------------------------------------------------------------------------
# ringcheck.mk  Guard-ring check target
# ----------------------------------------------------------------------------
PYTHON_EXE ?= python3

.PHONY: ringcheck
ringcheck:
	$(PYTHON_EXE) rules/guard_ring.py --list build/layout/structures.txt --gds-dir build/gds
