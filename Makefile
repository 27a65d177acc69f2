CONFIG := signoff/cooltrimbuffer.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all gmid layout generated check crossings demo sim test clean datasheet ramp

all: gmid

gmid:
	python3 -m ctb.gmid --out build/gmid

layout:
	python3 -m layout.core

test:
	python3 -m pytest -q tests

# committed outputs of generators, rebuilt and compared with the commit
GENERATED := cells/ctb_trim_dac.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

generated: layout
	python3 cells/ctb_trim_dac.py
	git diff --exit-code -- $(GENERATED)

# CI's test command: unit tests, generated files, then every sign-off configuration; an open
# row stays printed
check: test generated
	@test -n "$(CONFIGS)" || { echo "check: no configuration in signoff/"; exit 1; }
	@mkdir -p build/check; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  { signoff run $$config; echo $$? > build/check/$$name.status; } 2>&1 | tee build/check/$$name.log; \
	  test "$$(cat build/check/$$name.status)" = 0 || status=1; \
	  tail -n 1 build/check/$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending || status=1; \
	exit $$status

# crossings of the specification's ranges, outside CI; an open row stays printed
crossings: layout
	signoff run crossings/ctb_crossings.toml -j 2; status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# plots and results table of the datasheet, from the last sign-off runs of both configurations
datasheet:
	python3 -m ctb.plots

# 1024-level ramp on the model, for parts drawn from the last sign-off run's model samples;
# outside CI, and its result (a failure too) is written to doc/ramp.rst
ramp:
	python3 -m ctb.ramp
	python3 -m ctb.plots ramp doc/ramp_levels.csv

demo:
	signoff sim $(CONFIG) function --corner tt --samples 0
	python3 -m ctb.demo

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build/signoff build/gmid
