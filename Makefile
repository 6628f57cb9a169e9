# Coorbit build and tests

PYTHON ?= python3
KLAYOUT ?= klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# PDK_ROOT comes from the environment, and only the targets that use the kit check it
ifdef PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
endif

.PHONY: all requirements kit netlists layout macro sweeps model stability nqs cosim test unit signoff clean

all: netlists layout

# install the Python packages of the build and the tests
requirements:
	$(PYTHON) -m pip install -q -r requirements.txt

# check that PDK_ROOT holds the IHP SG13G2 kit
kit:
	@if [ -z "$(PDK_ROOT)" ]; then \
		echo "make: PDK_ROOT is not set; set it to the folder that holds ihp-sg13g2" >&2; exit 1; \
	fi
	@if [ ! -d "$(PDK_ROOT)/ihp-sg13g2" ]; then \
		echo "make: PDK_ROOT ($(PDK_ROOT)) holds no ihp-sg13g2 kit" >&2; exit 1; \
	fi

# generate the regular netlists and the whole-macro benches
netlists:
	$(PYTHON) cells/gen_netlists.py
	$(PYTHON) benches/gen_benches.py

# draw the cell and the 16 x 16 array into build/gds
layout: kit
	$(KLAYOUT) -zz -r layout/coorbit_array.py

# run the macro at the typical corner and plot its waveforms
macro: kit netlists layout
	signoff sim signoff/coorbit.toml function --corner tt
	$(PYTHON) -m coorbit.plot build/signoff/coorbit.sim.function/spec/function/tt/waves.txt doc/function_tt.png

# cell sizing sweeps against supply, outside CI
sweeps: kit
	$(PYTHON) -m coorbit.sweeps

# model bench at every corner and the model's curves, outside CI
model: netlists layout
	$(PYTHON) -m coorbit.model_plot --run --out build/model

# 100 mismatch samples of each margin at every corner, and the butterfly plot, outside CI
stability: netlists layout
	$(PYTHON) -m coorbit.stability --run --out build/stability

# timer chain under the kit's card and under its NQS build at ss and ff, outside CI
nqs: kit
	$(PYTHON) -m coorbit.nqs_check --out build/nqs

# March C- controller in Icarus against the transistor macro in ngspice, one background, outside CI
cosim: netlists layout
	mkdir -p build/cosim
	iverilog -g2012 -s bist_cosim_top -o build/cosim/bist_cosim benches/cosim/bist_cosim_top.sv rtl/coorbit_bist.sv
	signoff sim signoff/coorbit.toml bist_cosim --corner tt --out build/cosim/run
	$(PYTHON) benches/cosim/check_cosim.py build/cosim/run/spec/bist_cosim/tt/run.log

unit:
	$(PYTHON) -m pytest -q tests

# run every configuration side by side, and print each log once all have ended
signoff: netlists layout
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
		log=build/logs/$$(basename $$config .toml).log; \
		echo "make: signoff run $$config, logging to $$log"; \
		signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

test: unit signoff
	@echo "make: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
