PYTHON ?= python3
# cores of one record run
JOBS ?= 3
RECORD = PYTHONPATH=python $(PYTHON) -m antalon.record

.PHONY: all setup test convert gmid flow runs sw-ron powerup settle-low settle-high shield-transient kick-tail crossings slow-ramps mismatch-300 model-transfer model-calibration cancel-sweep cancel-calibration gds layout-png plots clean

all: cosim drivers synth sequences gds

include mk/logic.mk

setup:
	.ci/setup

test: setup all
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# ONE CONVERSION
# 22 pF on the low range at tt
convert: setup all
	$(RECORD) tb/runs/convert.spice tt build/convert.txt --target $@

# OPENROAD FLOW OF THE LOGIC
# the kit's stock ORFS in $(FLOW_HOME), into build/flow
flow:
	flow/run.sh build/flow

# GM/ID TABLES
gmid:
	$(PYTHON) gmid/gmid.py

# RECORDED RUNS
# too long for CI; each leaves its figures under doc/runs, from signoff sim on tb/runs/records.toml
runs: sw-ron powerup settle-low settle-high shield-transient kick-tail

sw-ron powerup settle-low settle-high shield-transient kick-tail: all
	PYTHONPATH=python $(PYTHON) -m antalon.records $@ -j $(JOBS)

# CROSSINGS AND SLOW RAMPS
# signoff sim on tb/runs/records.toml, whose corners add the crossings of the supply, temperature
# and process ranges to the sign-off's own
crossings: all
	PYTHONPATH=python $(PYTHON) -m antalon.records crossings -j $(JOBS)

slow-ramps: all
	PYTHONPATH=python $(PYTHON) -m antalon.records slow-ramps -j $(JOBS)

clean:
	rm -rf build

# DRAWN CORE
# one GDS a cell under build/gds; the picture is committed with its generator
PYTHON_EXE ?= python3

gds:
	$(PYTHON) layout/antalon_core.py build/gds

layout-png: gds
	$(PYTHON_EXE) layout/picture.py build/gds doc/layout.png

# MODEL RECORDS
# transfer curve on both ranges at tt, calibration at the three corners; each leaves a table and a CSV
model-transfer model-calibration: all
	PYTHONPATH=python $(PYTHON) -m antalon.records $@ -j $(JOBS)

# MISMATCH RECORD
# 300 samples of the offset and stability benches at tt, outside CI
mismatch-300: all
	PYTHONPATH=python $(PYTHON) -m antalon.records mismatch-300 -j $(JOBS)

# DATASHEET PLOTS
# small PNGs under doc/plots from the runs that python/antalon/plots.py names, and the model records
plots: all layout-png
	PYTHONPATH=python $(PYTHON) -m antalon.plots doc/plots

# CANCEL-MODE RECORD
# the model's residual against the guard and its load at tt, and eight ripple phases with the 50 pF
# guard at the three corners
cancel-sweep: all
	PYTHONPATH=python $(PYTHON) -m antalon.records $@ -j $(JOBS)

# the three-term calibration's error against the guard at the three corners, beside the first-order
# inverse and the plain trim, and the three-term fit of tt read at the other two
cancel-calibration: all
	PYTHONPATH=python $(PYTHON) -m antalon.records $@ -j $(JOBS)
