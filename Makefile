PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CONFIG := signoff/tatrim.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all setup test sim signoff design osdi plots layout extracted drc lvs macro macro-extracted route-loads crossings offset-200 spread im3-tones clean

all: osdi test signoff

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

# The model bench compiles its own copy with OSDI_DIR set to its run folder.
OSDI_DIR ?= build/model
MODELS := rauch_section tuning_loop

osdi: $(MODELS:%=$(OSDI_DIR)/%.osdi)

$(OSDI_DIR)/%.osdi: model/%.va
	mkdir -p $(OSDI_DIR)
	openvaf $< -o $@

SECTIONS := biquad_q193 biquad_q071 biquad_q052
BLOCKS += tuning_loop
DRAWN := layout/drawing.py circuits/triode_res.sp circuits/gate_switch.sp

layout: $(SECTIONS:%=build/gds/%.gds)
layout: build/gds/tuning_loop.gds
layout: build/gds/bias.gds

build/gds/biquad_q193.gds: layout/biquad_q193.py $(DRAWN) circuits/biquad_q193.sp circuits/fd_amp.sp
	$(PYTHON_EXE) layout/biquad_q193.py $@

build/gds/tuning_loop.gds: layout/tuning_loop.py layout/drawing.py circuits/tuning_loop.sp circuits/triode_res.sp
	$(PYTHON_EXE) layout/tuning_loop.py $@

build/gds/biquad_q071.gds build/gds/biquad_q052.gds: build/gds/%.gds: layout/lite_section.py $(DRAWN) circuits/%.sp circuits/fd_amp_lite.sp
	$(PYTHON_EXE) layout/lite_section.py $* $@

build/gds/bias.gds: layout/bias.py layout/drawing.py circuits/bias.sp
	$(PYTHON_EXE) layout/bias.py $@

# THE ASSEMBLY
# tatrim places the five leaves and draws the routes between them. Its LVS
# reads the schematic without the estimates, and its benches the merged
# extraction with the pocket estimates put back.
LEAVES := $(SECTIONS) tuning_loop bias

macro: build/gds/tatrim.gds build/lef/tatrim.lef build/netlists/tatrim.sp

build/gds/tatrim.gds: layout/tatrim.py layout/drawing.py circuits/tatrim.sp $(LEAVES:%=build/gds/%.gds)
	$(PYTHON_EXE) layout/tatrim.py $@

build/lef/tatrim.lef: layout/lef.py build/gds/tatrim.gds
	$(PYTHON_EXE) layout/lef.py build/gds/tatrim.gds $@

build/netlists/tatrim.sp: tools/lvs_schematic.py circuits/tatrim.sp
	$(PYTHON) -m tools.lvs_schematic circuits/tatrim.sp $@

macro-extracted: macro
	signoff extract signoff/extract/tatrim.toml tatrim
	$(PYTHON) -m tatrim.extraction build/extracted/tatrim.spice build/extracted/tatrim.merged.spice
	$(PYTHON) -m tools.bench_netlist build/extracted/tatrim.merged.spice circuits/tatrim.sp build/extracted/tatrim.bench.spice

# Outside CI: the top-level routes' capacitance written back into circuits/tatrim.sp
route-loads: macro-extracted
	$(PYTHON) -m tools.route_loads

# Every macro bench simulates each drawn section from Magic's extraction with
# its parallel fingers merged into one instance, which is exact in a
# capacitance-only extraction and cuts the transient time by about half.
extracted: layout
	for cell in $(SECTIONS) $(BLOCKS); do \
		signoff extract signoff/$$cell.toml $$cell && \
		$(PYTHON) -m tatrim.extraction build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done
	signoff extract signoff/bias.toml bias

drc: layout macro
	for config in $(LEAVES) macro; do signoff run signoff/$$config.toml --only drc || exit 1; done

lvs: layout macro
	for config in $(LEAVES) macro; do signoff run signoff/$$config.toml --only lvs || exit 1; done

RUN := build/signoff/tatrim/spec

plots:
	$(PYTHON) -m tools.plot_response $(RUN)/trim/tt doc/response_tt.png
	$(PYTHON) -m tools.plot_noise $(RUN)/noise/tt doc/noise_tt.png
	$(PYTHON) -m tools.plot_spectrum $(RUN)/im3/tt doc/spectrum_tt.png

# Outside CI: the crossings of the ranges and the 200-sample offset, recorded in doc/
CROSSINGS := x_ss_cold_hv x_ff_hot_lv x_ff_hirc_hot_lv x_ff_hirc_hot_hv x_tt_hirc_hot_lv x_ss_lorc_cold_lv x_ss_lorc_cold_hv
CROSSING_BENCHES := trim stability supply
JOBS ?= 8

crossings: extracted
	mkdir -p build/crossings
	printf '%s\n' $(CROSSINGS) | xargs -P $(JOBS) -I{} sh -c \
		'signoff sim signoff/crossings/tatrim_crossings.toml $(CROSSING_BENCHES) --corner {} --samples 0 -j 1 --out build/crossings/{} > build/crossings.{}.log 2>&1 || true'
	$(PYTHON) -m tools.crossings_record build/crossings

offset-200: extracted
	signoff sim $(CONFIG) offset --corner tt --samples 200 -j $(JOBS) --out build/offset200
	$(PYTHON) -m tools.offset_stats build/offset200/spec/offset --samples 200 --record doc/offset_200.md

# Outside CI: the trim procedure and the self-trim on the model over process spread, recorded in doc/
SPREAD_CORNERS := $(foreach process,ss_typ tt_typ ff_typ tt_low tt_high,$(foreach supply,lv nv hv,s_$(process)_$(supply)))
SPREAD_SAMPLES ?= 200

spread: osdi extracted
	mkdir -p build/spread
	printf '%s\n' $(SPREAD_CORNERS) | xargs -P $(JOBS) -I{} sh -c \
		'signoff sim signoff/spread/tatrim_spread.toml model_blocks --corner {} --samples 0 -j 1 --out build/spread/{} > build/spread.{}.log 2>&1 || true'
	$(PYTHON) -m tools.spread build/spread --samples $(SPREAD_SAMPLES) --jobs $(JOBS) --record doc/trim_spread.md --plot doc/trim_spread.png

# Outside CI: IM3 against tone position at codes 5 and 10, recorded in doc/
IM3_CORNERS ?= tt ff_cold
IM3_OUT ?= build/im3_tones

im3-tones: extracted
	mkdir -p $(IM3_OUT)
	printf '%s\n' $(IM3_CORNERS) | xargs -P $(JOBS) -I{} sh -c \
		'signoff sim signoff/im3_tones/tatrim_im3_tones.toml im3_tones --corner {} --samples 0 -j 1 --out $(IM3_OUT)/{} > $(IM3_OUT).{}.log 2>&1 || true'
	$(PYTHON) -m tools.im3_tones record $(IM3_OUT) --corners $(IM3_CORNERS) --record doc/im3_tones.md --plot doc/im3_tones.png

clean:
	rm -rf build
