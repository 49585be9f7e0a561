PYTHON ?= python3
CONFIG := signoff/tatrim.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all setup test sim signoff design plots clean

all: test signoff

setup:
	bash tools/setup.sh

test:
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

design:
	$(PYTHON) design/sections.py

clean:
	rm -rf build
