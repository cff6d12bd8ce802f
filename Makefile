# ELMVA: the variable-gain IF amplifier. `make test` is the project's test command (CI runs it).
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/elmva.toml
SIM_BENCHES := ac hd3 noise idd dac startup func drift offset vce
export PYTHONPATH := $(CURDIR)/python

.PHONY: all gen check-gen pytest sim signoff pending test review-f2 plots clean

all: check-gen

# Generated netlists: the core's and the control block's repeated units, and the vce bench's probes (each file says it is generated).
gen:
	$(PYTHON) spice/gen_core.py > spice/elmva_core.sp
	$(PYTHON) spice/gen_ctl.py > spice/elmva_ctl.sp
	$(PYTHON) -m elmva.gen_vce > bench/vce.sp

check-gen:
	$(PYTHON) spice/gen_core.py | cmp -s - spice/elmva_core.sp || { echo "spice/elmva_core.sp is stale: make gen"; exit 1; }
	$(PYTHON) spice/gen_ctl.py | cmp -s - spice/elmva_ctl.sp || { echo "spice/elmva_ctl.sp is stale: make gen"; exit 1; }
	$(PYTHON) -m elmva.gen_vce | cmp -s - bench/vce.sp || { echo "bench/vce.sp is stale: make gen"; exit 1; }

pytest:
	$(PYTHON) -m pytest -q python/tests

# The whole amplifier at typical: every bench once at the tt corner, figures printed.
sim: check-gen
	@for b in $(SIM_BENCHES); do echo "== $$b (tt)"; $(SIGNOFF) sim $(CONFIG) $$b --corner tt || exit 1; done

signoff: check-gen
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: check-gen pytest
	$(SIGNOFF) run $(CONFIG); status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# Finding F2: the high-range gain with the range switches' width halved, beside the design (a recorded run).
review-f2: check-gen
	bash tools/review_f2.sh

# The README's curve: gain at 10 MHz against VCTL at tt (needs matplotlib; not part of the test command).
plots:
	$(PYTHON) tools/plot_gain.py

clean:
	rm -rf build spec
