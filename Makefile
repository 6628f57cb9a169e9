# Coorbit build and tests

PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all netlists layout macro sweeps model stability cosim test unit signoff clean

all: netlists layout

# generate the regular netlists and the whole-macro benches
netlists:
	$(PYTHON) cells/gen_netlists.py
	$(PYTHON) benches/gen_benches.py

# draw the cell and the 16 x 16 array into build/gds
layout:
	$(KLAYOUT) -zz -r layout/coorbit_array.py

# run the macro at the typical corner and plot its waveforms
macro: netlists
	signoff sim signoff/coorbit.toml function --corner tt
	$(PYTHON) -m coorbit.plot build/signoff/coorbit.sim.function/spec/function/tt/waves.txt doc/function_tt.png

# cell sizing sweeps against supply, outside CI
sweeps:
	$(PYTHON) -m coorbit.sweeps

# model bench at every corner and the model's curves, outside CI
model: netlists layout
	$(PYTHON) -m coorbit.model_plot --run --out build/model

# 100 mismatch samples of each margin at every corner, and the butterfly plot, outside CI
stability: netlists layout
	$(PYTHON) -m coorbit.stability --run --out build/stability

# March C- controller in Icarus against the transistor macro in ngspice, one background, outside CI
cosim: netlists layout
	mkdir -p build/cosim
	iverilog -g2012 -s bist_cosim_top -o build/cosim/bist_cosim benches/cosim/bist_cosim_top.sv rtl/coorbit_bist.sv
	signoff sim signoff/coorbit.toml bist_cosim --corner tt --out build/cosim/run
	$(PYTHON) benches/cosim/check_cosim.py build/cosim/run/spec/bist_cosim/tt/run.log

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "make: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
