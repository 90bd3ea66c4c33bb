# ----------------------------------------------------------------------
# Makefile   build, tests, benches and sign-off of the delay channel
# ----------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ttd.toml
CORNER  ?= tt

RTL     := rtl/ttd_cal.sv rtl/ttd_cal_cosim.sv
VVP     := build/ttd_cal_cosim.vvp

.PHONY: all setup build test channel signoff check typical-code clean

all: build

# tools from the package registries
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# logic for d_cosim
build: $(VVP)

$(VVP): $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ rtl/ttd_cal_cosim.sv rtl/ttd_cal.sv

test:
	$(PYTHON) -m pytest -q tests

# main job: the channel at one corner
channel: build
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

signoff: build
	@echo "---------------- signoff/pending"
	@cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

# the test command of the README
check: setup build test signoff

# generated: typical calibrated code for the mismatch bench
typical-code: build
	$(SIGNOFF) sim $(CONFIG) channel --corner tt | $(PYTHON) scripts/typical_code.py > benches/typical_code.spice

clean:
	rm -rf build
