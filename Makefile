CONFIG := signoff/cooltrimbuffer.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all gmid check demo sim test clean

all: gmid

gmid:
	python3 -m ctb.gmid --out build/gmid

test:
	python3 -m pytest -q tests

# CI's test command: unit tests, then the whole sign-off; an open row stays printed
check: test
	signoff run $(CONFIG); status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

demo:
	signoff sim $(CONFIG) function --corner tt --samples 0
	python3 -m ctb.demo

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build/signoff build/gmid
