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
# Phase-domain model bench, results recorded in doc/results
# ------------------------------------------------------------------------------

.PHONY: model model-corners

model: setup
	@mkdir -p doc/results build/model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/model_bench.py --corner $(CORNER) \
	    --plot doc/phase_noise_$(CORNER).png > build/model/$(CORNER).txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make model CORNER=$(CORNER)' (benches/model_bench.py, schematic), exit status $$status"; \
	  cat build/model/$(CORNER).txt; } > doc/results/model_$(CORNER).txt; \
	cat doc/results/model_$(CORNER).txt; exit $$status

model-corners:
	@status=0; for corner in tt ss ff; do \
	    $(MAKE) --no-print-directory model CORNER=$$corner || status=1; \
	done; exit $$status
