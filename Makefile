# ----------------------------------------------------------------------
# Makefile   build, tests, benches and sign-off of the delay channel
# ----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
PYTHON_EXE ?= $(PYTHON)
CONFIG  := signoff/ttd.toml
CORNER  ?= tt
# at most six whole-channel ngspice runs at once, about 2.4 GB each
JOBS    ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

RTL     := rtl/ttd_cal.sv rtl/ttd_cal_cosim.sv
VVP     := build/ttd_cal_cosim.vvp
OSDI    := $(patsubst models/%.va,build/models/%.osdi,$(wildcard models/*.va))

.PHONY: all setup build models test channel signoff check calibrated-codes wire-estimates crossings calibration-mismatch reverse-order layout layout-picture datasheet-plots model-records clean

all: build

# tools from the package registries
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# logic for d_cosim and the channel's Verilog-A model
build: $(VVP) models

$(VVP): $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/ttd_cal_cosim.sv rtl/ttd_cal.sv

# OSDI for ngspice's pre_osdi; benches/model.py also compiles what is stale
models: $(OSDI)

build/models/%.osdi: models/%.va
	@mkdir -p build/models
	openvaf $< -o $@

test:
	$(PYTHON) -m pytest -q tests

# main job: the channel at one corner
channel: build layout
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

# every configuration in signoff/, the included limits files aside
signoff: build layout
	@echo "---------------- signoff/pending"
	@cat signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    $(SIGNOFF) run -j $(JOBS) $$config; \
	done

# the test command of the README
check: setup build test signoff

# generated: calibrated codes of the corners for the thd, noise and mismatch benches
calibrated-codes: build layout
	@set -e; for corner in tt ss_1v7_0c ff_1v9_85c; do \
	    $(SIGNOFF) sim $(CONFIG) channel --corner $$corner; \
	done | tee build/calibrated_codes.log
	$(PYTHON) scripts/calibrated_codes.py < build/calibrated_codes.log

# design run: THD and noise with the stages in order 1, 2, 4, 8
reverse-order:
	$(PYTHON) scripts/reverse_order.py

# drawn stage and its unit section, GDS under build/gds
layout: build/gds/ttd_stage8.gds

build/gds/ttd_stage8.gds: layout/ttd_stage8.py
	$(PYTHON_EXE) layout/ttd_stage8.py build/gds

# the committed picture of the stage
layout-picture:
	$(PYTHON_EXE) layout/ttd_stage8.py build/gds --picture doc/ttd_stage8_layout.png

# the datasheet's typical curves, from the run folder of signoff run signoff/ttd.toml
DATASHEET_RUN ?= build/signoff/ttd

datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py $(DATASHEET_RUN)

# the model's long records at each corner, from the same run folder: doc/model_records.rst
# and the datasheet's THD curve
model-records: models
	$(PYTHON) scripts/model_records.py $(DATASHEET_RUN)

clean:
	rm -rf build

# generated: wire loads of the undrawn stages, from the drawn stage's extraction
wire-estimates: layout
	$(SIGNOFF) extract signoff/ttd_stage8.toml ttd_stage8
	$(PYTHON) scripts/wire_estimates.py

# design runs outside CI: block benches at the crossings, calibration with mismatch
crossings: build layout
	$(SIGNOFF) run -j $(JOBS) design/crossings.toml --only spec | tee build/crossings.log

calibration-mismatch: build layout
	$(SIGNOFF) run -j $(JOBS) design/calibration.toml --only spec | tee build/calibration_mismatch.log
