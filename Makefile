# Coorbit build and tests

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists macro test unit signoff clean

all: netlists

# generate the regular netlists and the whole-macro benches
netlists:
	$(PYTHON) cells/gen_netlists.py
	$(PYTHON) benches/gen_benches.py

# run the macro at the typical corner and plot its waveforms
macro: netlists
	signoff sim signoff/coorbit.toml function --corner tt
	$(PYTHON) -m coorbit.plot build/signoff/coorbit.sim.function/spec/function/tt/waves.txt doc/function_tt.png

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit netlists signoff
	@echo "make: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
