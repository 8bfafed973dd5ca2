CONFIG := signoff/disloc.toml
PYTHON ?= python3
CROSSINGS_JOBS ?= 2

.PHONY: typical test pytest signoff crossings clean

# Thresholds, hysteresis and quiescent current at the typical corner, schematic, no mismatch
typical:
	signoff sim $(CONFIG) threshold --corner tt --samples 0
	signoff sim $(CONFIG) iq --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Crossings of the ranges, outside CI
# The pipe through tee hides signoff's exit status, so a FAIL verdict still gets its page.
crossings:
	mkdir -p build
	signoff run signoff/crossings.toml -j $(CROSSINGS_JOBS) 2>&1 | tee build/crossings.log
	$(PYTHON) scripts/crossings_table.py

clean:
	rm -rf build
