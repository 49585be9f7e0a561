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

plots:
	$(PYTHON) -m tools.plot_response build/signoff/tatrim/spec/trim/tt doc/response_tt.png

clean:
	rm -rf build
