# =====================================================================================================================
# Makefile: build, benches and tests of ELMVA
# =====================================================================================================================
# `make test` is the project's test command (CI runs it).
PYTHON      ?= python3
SIGNOFF     ?= signoff
# The layout script needs the klayout Python module: the kit's $PYTHON_EXE where it is set.
KLAYOUT_PY  ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG      := signoff/elmva.toml
CORE_CONFIG := signoff/elmva_core.toml
BLOCK_CONFIGS := signoff/elmva_ls.toml signoff/elmva_range.toml signoff/elmva_dac.toml signoff/elmva_cas.toml \
                 signoff/elmva_ctl.toml signoff/elmva_bias.toml signoff/elmva_buf.toml
CORE_GDS    := build/gds/elmva_core.gds
BLOCK_GDS   := build/gds/elmva_ls.gds build/gds/elmva_range.gds build/gds/elmva_dac.gds build/gds/elmva_cas.gds \
               build/gds/elmva_ctl.gds build/gds/elmva_bias.gds build/gds/elmva_buf.gds
SIM_BENCHES := ac hd3 noise idd dac startup func drift offset vce
export PYTHONPATH := $(CURDIR)/python

.PHONY: all gen check-gen layout extract layout-png rules pytest sim signoff blocks pending test review-f2 datasheet-plots offset-vctl crossings yield dac-transfer logic reset flow cosim clean

all: check-gen

# ---- Netlists and layout --------------------------------------------------------------------------------------------
# Generated netlists: the core's and the control block's repeated units, the control block with its clamp loop open
# for the stability bench, and the vce bench's probes (each file says it is generated).
gen:
	$(PYTHON) spice/gen_core.py > spice/elmva_core.sp
	$(PYTHON) spice/gen_ctl.py > spice/elmva_ctl.sp
	$(PYTHON) spice/gen_ctl.py stb > bench/ctl_stb.inc
	$(PYTHON) -m elmva.gen_vce > bench/vce.sp

check-gen:
	$(PYTHON) spice/gen_core.py | cmp -s - spice/elmva_core.sp || { echo "spice/elmva_core.sp is stale: make gen"; exit 1; }
	$(PYTHON) spice/gen_ctl.py | cmp -s - spice/elmva_ctl.sp || { echo "spice/elmva_ctl.sp is stale: make gen"; exit 1; }
	$(PYTHON) spice/gen_ctl.py stb | cmp -s - bench/ctl_stb.inc || { echo "bench/ctl_stb.inc is stale: make gen"; exit 1; }
	$(PYTHON) -m elmva.gen_vce | cmp -s - bench/vce.sp || { echo "bench/vce.sp is stale: make gen"; exit 1; }

# The drawn blocks: each GDS is built from its script (never committed); the configurations read them.
# The kit's PCell library writes and deletes a preprocessed module under the temporary folder by a fixed name: two
# builds at once (the sign-off's two bias-cell faults) deleted each other's file (CI on 148083e), so each tree's
# builds take a temporary folder of their own.
LAYOUT_TMP := $(CURDIR)/build/tmp
layout:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) $(KLAYOUT_PY) layout/elmva_core.py $(CORE_GDS)
	for g in $(BLOCK_GDS); do TMPDIR=$(LAYOUT_TMP) $(KLAYOUT_PY) layout/$$(basename $$g .gds).py $$g || exit 1; done

# The drawn blocks' extractions for the amplifier's benches: Magic's netlist (signoff extract), then each MOS device's
# fingers merged into one device (python/elmva/merge_fingers.py): the same circuit in about half the devices.
MERGED_BLOCKS := cas range dac ls ctl bias buf
extract: layout
	for b in $(MERGED_BLOCKS); do \
	  $(SIGNOFF) extract signoff/elmva_$$b.toml elmva_$$b || exit 1; \
	  $(PYTHON) -m elmva.merge_fingers build/extracted/elmva_$$b.spice build/extracted/elmva_$$b.merged.spice || exit 1; \
	done

# The layouts' pictures for the datasheet (doc/elmva_BLOCK_layout.png), in pixels about 5 a micrometre.
layout-png: layout
	$(KLAYOUT_PY) layout/draw_png.py $(CORE_GDS) doc/elmva_core_layout.png
	$(KLAYOUT_PY) layout/draw_png.py build/gds/elmva_ls.gds doc/elmva_ls_layout.png 440 380
	$(KLAYOUT_PY) layout/draw_png.py build/gds/elmva_range.gds doc/elmva_range_layout.png 640 220
	$(KLAYOUT_PY) layout/draw_png.py build/gds/elmva_dac.gds doc/elmva_dac_layout.png 600 580
	$(KLAYOUT_PY) layout/draw_png.py build/gds/elmva_cas.gds doc/elmva_cas_layout.png 600 220
	$(KLAYOUT_PY) layout/draw_png.py build/gds/elmva_ctl.gds doc/elmva_ctl_layout.png 640 520
	$(KLAYOUT_PY) layout/draw_png.py build/gds/elmva_bias.gds doc/elmva_bias_layout.png 480 1020
	$(KLAYOUT_PY) layout/draw_png.py build/gds/elmva_buf.gds doc/elmva_buf_layout.png 800 660

# The project's own measure of two kit rules on each drawn block (LU.b, wide-metal spacing): figures, non-zero exit
# on a violation or on a reading that can't run. The sign-off runs it as the rules benches, whose figures are rows.
rules: layout
	for g in $(CORE_GDS) $(BLOCK_GDS); do echo "== $$g"; $(PYTHON) -m elmva.rules $$g || exit 1; done

# ---- Tests and sign-off ---------------------------------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q python/tests

# The whole amplifier at typical: every bench once at the tt corner, figures printed.
sim: check-gen extract
	@for b in $(SIM_BENCHES); do echo "== $$b (tt)"; $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

signoff: check-gen extract
	$(SIGNOFF) run $(CONFIG)
	$(MAKE) --no-print-directory blocks

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: check-gen extract pytest
	status=0; $(SIGNOFF) run $(CONFIG) || status=1; \
	$(MAKE) --no-print-directory blocks || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# The drawn blocks' configurations, four at a time with two simulations each; each one's output kept together.
BLOCK_RUNS := $(patsubst signoff/%.toml,run-%,$(CORE_CONFIG) $(BLOCK_CONFIGS))
blocks:
	$(MAKE) --no-print-directory -k -j 4 --output-sync=target $(BLOCK_RUNS)
run-%:
	$(SIGNOFF) run signoff/$*.toml -j 2

# ---- Records outside CI ---------------------------------------------------------------------------------------------
# Finding F2: the high-range gain with the range switches' width halved, beside the design (a recorded run).
review-f2: check-gen
	bash tools/review_f2.sh

# The trim procedure's DAC transfer: the dac bench's code sweep at tt, written to python/elmva/data (committed).
dac-transfer: check-gen extract
	$(SIGNOFF) sim $(CONFIG) dac --corner tt --samples 0
	$(PYTHON) tools/dac_transfer.py

# Crossings of the specification's ranges, outside CI; the figures go into the project's crossings record.
crossings: check-gen extract
	bash tools/crossings.sh

# The long mismatch record (finding R11): the ctlmmpu bench and the offset bench (whose corner deck walks the DAC's
# codes) over 300 fixed-seed samples at tt, outside CI; how many samples gave figures, the worst of each row, the
# misses and the samples with no value go into doc/yield.md.
YIELD_SAMPLES ?= 300
YIELD_JOBS    ?= $(shell nproc)
yield: check-gen extract
	$(SIGNOFF) sim $(CONFIG) ctlmmpu offset --corner tt --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) --out build/signoff/yield; \
	status=$$?; $(PYTHON) tools/yield_record.py build/signoff/yield/spec/values.csv $(YIELD_SAMPLES) \
	  "make yield ($(YIELD_SAMPLES) samples at tt, exit $$status)" build/signoff/yield/spec

# The datasheet's curves (doc/plots/*.png): the curves bench at -40, 27 and 85 C (tools/datasheet.toml), the offset
# bench over 30 mismatch samples at each corner, HD3 against output level on the model beside the hd3 bench at tt;
# outside CI.
DATASHEET_CORNERS := tt_cold tt tt_hot
datasheet-plots: check-gen extract model-fit
	mkdir -p build/datasheet
	for c in $(DATASHEET_CORNERS); do \
	  $(SIGNOFF) sim tools/datasheet.toml curves --corner $$c --samples 0 || exit 1; \
	  rm -rf build/datasheet/curves_$$c; cp -r build/signoff/datasheet.sim.curves/spec/curves/$$c build/datasheet/curves_$$c; \
	done
	rm -rf build/datasheet/offset; mkdir -p build/datasheet/offset
	for c in tt slow_cold fast_hot; do \
	  $(SIGNOFF) sim $(CONFIG) offset --corner $$c --samples 30 || exit 1; \
	  cp -r build/signoff/elmva.sim.offset/spec/offset/$${c}_sample_* build/datasheet/offset/; \
	done
	$(SIGNOFF) sim $(CONFIG) hd3 --corner tt --samples 0
	rm -rf build/datasheet/hd3_tt; cp -r build/signoff/elmva.sim.hd3/spec/hd3/tt build/datasheet/hd3_tt
	$(PYTHON) tools/datasheet_plots.py

# The trimmed output offset against VCTL in both ranges over 30 mismatch samples at tt (doc/plots/offset_vctl.png and
# the datasheet's table of it); outside CI, about 40 CPU-minutes.
OFFSET_VCTL_JOBS ?= 2
offset-vctl: check-gen extract
	$(SIGNOFF) sim tools/datasheet.toml offvctl --corner tt --samples 30 -j $(OFFSET_VCTL_JOBS); \
	status=$$?; $(PYTHON) tools/offset_vctl_plot.py build/signoff/datasheet.sim.offvctl/spec/offvctl doc/plots/offset_vctl.png \
	  "make offset-vctl (30 samples at tt, exit $$status)"

# ---- Trim register --------------------------------------------------------------------------------------------------
# The self-checking bench and the reset test in Icarus (build/logic), and the stock OpenROAD flow with OpenSTA at the
# slow and fast corners (build/flow); each prints its figures and exits non-zero where it can't give them.
logic:
	$(PYTHON) -m elmva.logic_bench logic

reset:
	$(PYTHON) -m elmva.logic_bench reset

flow:
	bash flow/run_flow.sh

# The trim register for the func bench: rtl/elmva_trim.sv in Icarus, run by ngspice's d_cosim
# (bench/cosim/serial_port.inc). The RTL has no timescale of its own: it takes the wrapper's 1 ps.
COSIM_VVP   := build/cosim/elmva_trim.vvp
cosim: $(COSIM_VVP)
$(COSIM_VVP): bench/cosim/elmva_trim_cosim.v rtl/elmva_trim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s elmva_trim_cosim $^
sim signoff test: cosim

# ---- Model ----------------------------------------------------------------------------------------------------------
# model: the Verilog-A model compiled by OpenVAF, with the digest of its source beside it (the model bench refuses a
# compiled model of another source). model-fit: the model bench at tt; its fit file is kept as build/model/fit_tt.json.
# model-linearity, model-spectrum, model-trim: records on the model, written into doc/model-records.md (failures too).
MODEL_DIR   := build/model
MODEL_RUN   := build/signoff/elmva.sim.model/spec/model/tt
MODEL_FIT   := $(MODEL_DIR)/fit_tt.json
.PHONY: model model-fit model-linearity model-spectrum model-trim

model:
	mkdir -p $(MODEL_DIR)
	rm -f $(MODEL_DIR)/elmva.osdi $(MODEL_DIR)/elmva.va.sha256
	openvaf model/elmva.va -o $(MODEL_DIR)/elmva.osdi
	sha256sum model/elmva.va | cut -d' ' -f1 > $(MODEL_DIR)/elmva.va.sha256

model-fit: model check-gen extract
	rm -f $(MODEL_FIT)
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0
	cp $(MODEL_RUN)/fit.json $(MODEL_FIT)

$(MODEL_FIT):
	$(MAKE) --no-print-directory model-fit

model-linearity: model $(MODEL_FIT)
	$(PYTHON) -m elmva.model_runs linearity $(MODEL_FIT) doc/model-records.md

model-spectrum: model $(MODEL_FIT)
	$(PYTHON) -m elmva.model_runs spectrum $(MODEL_FIT) doc/model-records.md

model-trim: model $(MODEL_FIT)
	$(PYTHON) -m elmva.model_runs trim $(MODEL_FIT) doc/model-records.md

# The model bench loads build/model/elmva.osdi: every target that runs it builds the model first.
sim: model
signoff: model
test: model

# ---- Clean ----------------------------------------------------------------------------------------------------------
clean:
	rm -rf build spec
