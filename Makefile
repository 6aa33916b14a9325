PYTHON ?= python3
RECORD = PYTHONPATH=python $(PYTHON) -m antalon.record

.PHONY: all setup test convert gmid runs sw-ron powerup settle-low settle-high crossings slow-ramps gds layout-png clean

all: cosim synth gds

include mk/logic.mk

setup:
	.ci/setup

test: setup all
	PYTHONPATH=python $(PYTHON) -m pytest -q tests

# ONE CONVERSION
# 22 pF on the low range at tt
convert: setup all
	$(RECORD) tb/runs/convert.spice tt build/convert.txt --target $@

# GM/ID TABLES
gmid:
	$(PYTHON) gmid/gmid.py

# RECORDED RUNS
# too long for CI; each leaves its figures under doc/runs
runs: sw-ron powerup settle-low settle-high

sw-ron:
	$(RECORD) tb/runs/sw_ron.spice ss_cold doc/runs/sw_ron_ss_cold.txt --target $@

powerup: all
	$(RECORD) tb/runs/powerup.spice tt doc/runs/powerup_tt.txt --target $@

settle-low: all
	$(RECORD) tb/runs/settle_low.spice ss_cold doc/runs/settle_low_ss_cold.txt --target $@

settle-high: all
	$(RECORD) tb/runs/settle_high.spice ss_cold doc/runs/settle_high_ss_cold.txt --target $@

# CROSSINGS AND SLOW RAMPS
# signoff sim on tb/runs/records.toml, whose corners add the crossings of the supply, temperature
# and process ranges to the sign-off's own
crossings: all
	PYTHONPATH=python $(PYTHON) -m antalon.records crossings

slow-ramps: all
	PYTHONPATH=python $(PYTHON) -m antalon.records slow-ramps

clean:
	rm -rf build

# DRAWN CORE
# one GDS a cell under build/gds; the picture is committed with its generator
PYTHON_EXE ?= python3

gds:
	$(PYTHON) layout/antalon_core.py build/gds

layout-png: gds
	$(PYTHON_EXE) layout/picture.py build/gds doc/layout.png

# MISMATCH RECORD
# 300 samples of the offset and stability benches at tt, outside CI; a miss is recorded, not hidden
.PHONY: mismatch-300
mismatch-300: all
	signoff sim signoff/antalon.toml offset stability --corner tt --samples 300 -j 3 --out build/mismatch-300 \
		|| echo "mismatch-300: signoff sim reported a miss or a failed run, see doc/runs/mismatch_300_tt.txt"
	$(PYTHON) tb/runs/mismatch_summary.py build/mismatch-300/spec/values.csv doc/runs/mismatch_300_tt.txt \
		residual_offset_every_sample follower_pm_mismatch --samples 300 --target $@
