CONFIG := signoff/disloc.toml
PYTHON ?= python3

.PHONY: typical test pytest signoff clean

# Thresholds, hysteresis and quiescent current at the typical corner, schematic, no mismatch
typical:
	signoff sim $(CONFIG) threshold --corner tt --samples 0
	signoff sim $(CONFIG) iq --corner tt --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
