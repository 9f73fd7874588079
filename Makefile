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
# Loop bench: full transistor lock and recorded checks
# ------------------------------------------------------------------------------

.PHONY: loop-corners loop-checks

LOOP_JOBS ?= 2

# The whole loop on transistors, 1.0 us from a 250 ps error, about 70 CPU minutes
loop-corners: setup
	@mkdir -p doc/results build/loop-corners
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/loop_bench.py --runs full --corner $(CORNER) \
	    --folder build/loop-corners/$(CORNER) > build/loop-corners/$(CORNER).txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make loop-corners CORNER=$(CORNER)' (benches/loop_bench.py --runs full, schematic), exit status $$status"; \
	  cat build/loop-corners/$(CORNER).txt; } > doc/results/loop_corners_$(CORNER).txt; \
	cat doc/results/loop_corners_$(CORNER).txt; exit $$status

# One check at tt: name, patch under tests/faults (or none), runs, step in ps.
# Each runs in a scratch copy of the tree, so a patch never touches this one.
define loop_check
	rm -rf build/checks/$(1) && mkdir -p build/checks/$(1)/tree
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/checks/$(1)/tree
	git describe --always --dirty > build/checks/$(1)/tree.rev
	$(if $(2),patch -p1 -s -d build/checks/$(1)/tree < tests/faults/$(2).patch)
	cd build/checks/$(1)/tree && PYTHONPATH=$$PWD PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    python3 benches/loop_bench.py --corner tt --runs $(3) --step-ps $(4) --jobs $(LOOP_JOBS) --folder ../run \
	    > ../output.txt 2>&1; \
	status=$$?; \
	{ echo; echo "## $(1): $(if $(2),tests/faults/$(2).patch,no patch), --runs $(3) --step-ps $(4), exit status $$status, tree at $$(cat ../tree.rev)"; \
	  cat ../output.txt; } >> $(CURDIR)/doc/results/loop_checks.txt
endef

loop-checks: setup
	@mkdir -p doc/results build/checks
	echo "# Written by 'make loop-checks' (benches/loop_bench.py at tt, schematic)" > doc/results/loop_checks.txt
	$(call loop_check,no_step,,transistor,0)
	$(call loop_check,pump_tied_off,loop_pump_tied_off,transistor,30)
	$(call loop_check,up_dn_crossed,loop_up_dn_crossed,transistor,30)
	$(call loop_check,c1_halved,loop_c1_halved,settling,30)
	cat doc/results/loop_checks.txt
