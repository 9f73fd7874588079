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
# Quadrature trim benches at every corner, results recorded in doc/results
# ------------------------------------------------------------------------------

IQ_CORNERS := tt ss ff

.PHONY: iq-blocks iq-signoff

iq-blocks: $(foreach corner,$(IQ_CORNERS),bench-iqdet-$(corner) bench-comp-$(corner))

iq-signoff: $(addprefix bench-iq-,$(IQ_CORNERS))

bench-iqdet-% bench-comp-%: BLOCK = $(word 2,$(subst -, ,$@))

bench-iqdet-% bench-comp-%: setup
	@mkdir -p doc/results build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/$(BLOCK)_bench.py --corner $* > build/$(BLOCK)_$*.txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make bench-$(BLOCK)-$*' (benches/$(BLOCK)_bench.py --corner $*, schematic), exit status $$status"; \
	  cat build/$(BLOCK)_$*.txt; } > doc/results/$(BLOCK)_$*.txt; \
	cat doc/results/$(BLOCK)_$*.txt; exit $$status

# signoff runs the samples; at most two run at once on a shared machine
bench-iq-%: setup
	@mkdir -p doc/results build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/ricq.toml iq --corner $* --samples 8 > build/iq_$*.txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make bench-iq-$*' (signoff sim signoff/ricq.toml iq --corner $* --samples 8, schematic), exit status $$status"; \
	  cat build/iq_$*.txt; } > doc/results/iq_$*.txt; \
	cat doc/results/iq_$*.txt; exit $$status
