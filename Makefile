# ==============================================================================
# Makefile    ricq benches, model and sign-off
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
VENV    := build/venv
export PYTHONPATH := $(CURDIR)

.PHONY: setup test pytest signoff loop loop-behavioural benches \
        bench-qvco bench-divider bench-pfd bench-cp bench-bias bench-buf bench-iqdet bench-comp

# ------------------------------------------------------------------------------
# Set-up and tests
# ------------------------------------------------------------------------------

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -r requirements.txt
	touch $@

test: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH $(MAKE) --no-print-directory pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; \
	echo "----- signoff/pending -----"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

loop: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/loop_bench.py --corner $(CORNER) \
	    --plot build/loop/$(CORNER)/lock.png

loop-behavioural: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/loop_bench.py --corner $(CORNER) --behavioural all \
	    --folder build/loop/behavioural --plot build/loop/behavioural/lock.png

# ------------------------------------------------------------------------------
# Block benches, results recorded in doc/results
# ------------------------------------------------------------------------------

BENCHES := qvco divider pfd cp bias buf iqdet comp

benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%: setup
	@mkdir -p doc/results
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/$*_bench.py > build/$*_bench.txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make bench-$*' (benches/$*_bench.py at $(CORNER), schematic), exit status $$status"; \
	  cat build/$*_bench.txt; } > doc/results/$*.txt; \
	cat doc/results/$*.txt; exit $$status

# ------------------------------------------------------------------------------
# QVCO at one corner and at the crossings, results recorded in doc/results
# ------------------------------------------------------------------------------

.PHONY: qvco-crossings

# Replaces the generic block bench rule for the QVCO, which has no corner.
bench-qvco: setup
	@mkdir -p doc/results build/qvco
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/qvco_bench.py --corner $(CORNER) --full \
	    --folder build/qvco/full_$(CORNER) --plot doc/qvco_tuning_$(CORNER).png > build/qvco/full_$(CORNER).txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make bench-qvco CORNER=$(CORNER)' (benches/qvco_bench.py --full, schematic), exit status $$status"; \
	  cat build/qvco/full_$(CORNER).txt; } > doc/results/qvco_$(CORNER).txt; \
	cat doc/results/qvco_$(CORNER).txt; exit $$status

qvco-crossings: setup
	@mkdir -p doc/results build/qvco
	status=0; \
	{ for crossing in "ss -40 1.14" "ff 125 1.14"; do \
	    set -- $$crossing; \
	    echo "# Crossing: $$1 devices at $$2 C and $$3 V (benches/qvco_bench.py --start-only, schematic)"; \
	    PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/qvco_bench.py --corner $$1 --temp $$2 --vdd $$3 \
	        --start-only --folder build/qvco/crossing_$$1_$$2 2>&1 || status=1; \
	  done; } > build/qvco/crossings.txt; \
	{ echo "# Written by 'make qvco-crossings', exit status $$status"; cat build/qvco/crossings.txt; } \
	    > doc/results/qvco_crossings.txt; \
	cat doc/results/qvco_crossings.txt; exit $$status
