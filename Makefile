PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/tatrim.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all setup test sim signoff design plots layout drc lvs clean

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

layout: build/gds/biquad_q193.gds

build/gds/biquad_q193.gds: layout/biquad_q193.py circuits/biquad_q193.sp circuits/triode_res.sp circuits/gate_switch.sp circuits/fd_amp.sp
	$(PYTHON_EXE) layout/biquad_q193.py $@

drc: layout
	signoff run signoff/biquad_q193.toml --only drc

lvs: layout
	signoff run signoff/biquad_q193.toml --only lvs

plots:
	$(PYTHON) -m tools.plot_response build/signoff/tatrim/spec/trim/tt doc/response_tt.png

clean:
	rm -rf build
