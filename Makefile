CONFIG := signoff/disloc.toml
PYTHON ?= python3
CROSSINGS_JOBS ?= 2

.PHONY: typical test pytest signoff crossings sweeps datasheet-plots layout netlists model model-defaults layout-png clean

# Thresholds, hysteresis and quiescent current at the typical corner, extracted core, no mismatch
typical: netlists model
	signoff sim $(CONFIG) threshold --corner tt --samples 0
	signoff sim $(CONFIG) iq --corner tt --samples 0

test: pytest signoff

pytest: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists model
	signoff run $(CONFIG)
	signoff run signoff/disloc_core.toml

# Crossings of the ranges, outside CI
# The pipe through tee hides signoff's exit status, so a FAIL verdict still gets its page.
crossings: netlists model
	mkdir -p build
	signoff run signoff/crossings.toml -j $(CROSSINGS_JOBS) 2>&1 | tee build/crossings.log
	$(PYTHON) scripts/crossings_table.py

# Datasheet sweeps and the longer mismatch run, outside CI
# A point or sample that fails is listed in doc/sweeps.md, so signoff's exit status is not taken.
SWEEPS := build/sweeps
SWEEP_JOBS ?= 3
THRESHOLD_SAMPLES ?= 32

sweeps: netlists model
	rm -rf $(SWEEPS)
	mkdir -p $(SWEEPS)
	git describe --always --dirty > $(SWEEPS)/commit
	-DISLOC_SWEEP_JOBS=$(SWEEP_JOBS) signoff sim signoff/sweeps.toml sweep_temperature \
		--corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(SWEEPS)/temperature > $(SWEEPS)/temperature.log 2>&1
	-DISLOC_SWEEP_JOBS=$(SWEEP_JOBS) signoff sim signoff/sweeps.toml sweep_codes supply waves \
		--corner tt --samples 0 -j 3 --out $(SWEEPS)/tt > $(SWEEPS)/tt.log 2>&1
	-signoff sim $(CONFIG) threshold --corner tt,ss_cold,ff_hot --samples $(THRESHOLD_SAMPLES) -j $(SWEEP_JOBS) \
		--out $(SWEEPS)/mismatch_threshold > $(SWEEPS)/mismatch_threshold.log 2>&1
	$(PYTHON) scripts/sweeps_table.py

# Datasheet curves from the sweeps' run folders (needs matplotlib)
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py

# Drawn core, from the kit's generators in Magic
# Magic still exits 0 after an error in the script, so the old GDS is removed first and looked for after.
# Magic crashes when HOME is unset, so an unset HOME is pointed at the build folder.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/layout/disloc_core.gds

layout:
	mkdir -p build/layout
	rm -f $(CORE_GDS)
	HOME="$${HOME:-$(CURDIR)/build/layout}" magic -dnull -noconsole -rcfile $(MAGICRC) layout/disloc_core.tcl \
		< /dev/null > build/layout/magic.log 2>&1
	test -s $(CORE_GDS) || { tail -n 20 build/layout/magic.log; exit 1; }

# Simulated core netlists
# signoff, crossings and sweeps each rebuild the layout first, so only one of them may run at a time.
# Each series chain of res_xhigh_po units becomes one instance of the same resistance, because
# ngspice finds false states on the links between units (doc/failures.md).
netlists: layout
	mkdir -p build/netlists
	$(PYTHON) scripts/merge_units.py circuits/disloc_core.spice build/netlists/disloc_core.spice
	signoff extract signoff/disloc_core.toml
	$(PYTHON) scripts/merge_units.py build/extracted/disloc_core.spice build/extracted/disloc_core.merged.spice

# Verilog-A model
model:
	mkdir -p build/model
	openvaf model/disloc.va -o build/model/disloc.osdi

# Defaults of the Verilog-A model, from the model bench's fit at tt
MODEL_TT := build/signoff/disloc.sim.model/spec/model/tt

model-defaults: netlists model
	signoff sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) scripts/model_defaults.py $(MODEL_TT)/model.params model/disloc.va
	openvaf model/disloc.va -o build/model/disloc.osdi

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

clean:
	rm -rf build
