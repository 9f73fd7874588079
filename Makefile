# ==============================================================================
# Makefile    ricq benches, model and sign-off
# ==============================================================================

PYTHON  ?= python3
CORNER  ?= tt
VENV    := build/venv
export PYTHONPATH := $(CURDIR)

# The drawn core as make extract writes it, which the long runs simulate
CORE_NETLIST := build/extracted/ricq_qvco_core.reduced.spice
NEED_CORE    = @test -f $(CORE_NETLIST) || { echo "$(CORE_NETLIST) is missing: run make extract" >&2; exit 1; }
# Record tag of a run on that core; the recipe sets tree before the run
CORE_TAG     = core extracted, netlist md5 $$(md5sum < $(CORE_NETLIST) | cut -c1-32), tree at $$tree before the run

# Corners of the specification, read from its limits file
LIMIT_CORNERS = $(shell $(PYTHON) -c 'from ricq.spice import corners; print(*corners())')

.PHONY: setup test pytest signoff loop loop-behavioural benches \
        bench-divider bench-pfd bench-cp bench-bias bench-buf bench-iqdet bench-comp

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

signoff: extract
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
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/loop_bench.py --corner $(CORNER) --runs full --behavioural all \
	    --folder build/loop/behavioural --plot build/loop/behavioural/lock.png

# ------------------------------------------------------------------------------
# Block benches, results recorded in doc/results
# ------------------------------------------------------------------------------

BENCHES := divider pfd cp bias buf iqdet comp

benches: $(addprefix bench-,$(BENCHES))

$(addprefix bench-,$(BENCHES)): bench-%: setup
	@mkdir -p doc/results
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/$*_bench.py > build/$*_bench.txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make bench-$*' (benches/$*_bench.py at $(CORNER), schematic), exit status $$status"; \
	  cat build/$*_bench.txt; } > doc/results/$*.txt; \
	cat doc/results/$*.txt; exit $$status

# ------------------------------------------------------------------------------
# Sequencer logic
# ------------------------------------------------------------------------------

LOGIC_RTL := rtl/ricq_sync.sv rtl/ricq_fb_count.sv rtl/ricq_logic.sv

.PHONY: logic logic-lint

logic: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/logic_bench.py --folder build/logic

logic-lint:
	verilator --lint-only -Wall --top-module ricq_logic $(LOGIC_RTL)

# ------------------------------------------------------------------------------
# Divider, bias, pump, buffers and PFD at every corner
# ------------------------------------------------------------------------------

CORNER_BENCHES := divider bias cp buf pfd
CORNERS        := tt ss ff
CROSSINGS      := ss_cold ff_hot_low ss_bcs ff_wcs

crossing_ss_cold    := --corner ss --temp -40 --vdd 1.14
crossing_ff_hot_low := --corner ff --temp 125 --vdd 1.14
crossing_ss_bcs     := --corner ss --res bcs --cap bcs
crossing_ff_wcs     := --corner ff --res wcs --cap wcs

.PHONY: block-corners divider-crossings \
        $(foreach b,$(CORNER_BENCHES),$(addprefix corner-$(b)-,$(CORNERS))) \
        $(addprefix crossing-divider-,$(CROSSINGS))

block-corners: $(foreach b,$(CORNER_BENCHES),$(addprefix corner-$(b)-,$(CORNERS)))

divider-crossings: $(addprefix crossing-divider-,$(CROSSINGS))

# One bench at one corner, recorded in doc/results/BENCH_CORNER.txt
$(foreach b,$(CORNER_BENCHES),$(addprefix corner-$(b)-,$(CORNERS))): corner-%: setup
	@mkdir -p doc/results build/results
	@bench=$(word 1,$(subst -, ,$*)); corner=$(word 2,$(subst -, ,$*)); tree=$$(git describe --always --dirty); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/$${bench}_bench.py --corner $$corner \
	    > build/results/$*.txt 2>&1; status=$$?; \
	{ echo "# benches/$${bench}_bench.py --corner $$corner (schematic, tree at $$tree before the run), exit status $$status"; \
	  cat build/results/$*.txt; } > doc/results/$${bench}_$$corner.txt; \
	cat doc/results/$${bench}_$$corner.txt; exit $$status

$(addprefix crossing-divider-,$(CROSSINGS)): crossing-divider-%: setup
	@mkdir -p doc/results build/results
	@PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/divider_bench.py $(crossing_$*) \
	    > build/results/divider_$*.txt 2>&1; status=$$?; \
	{ echo "# benches/divider_bench.py $(crossing_$*) (schematic), exit status $$status"; \
	  cat build/results/divider_$*.txt; } > doc/results/divider_$*.txt; \
	cat doc/results/divider_$*.txt; exit $$status

# Converter edge jitter from seeded device noise, at one corner
.PHONY: converter-jitter

converter-jitter: setup
	@mkdir -p doc/results build/results
	@tree=$$(git describe --always --dirty); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/converter_jitter.py --corner $(CORNER) \
	    > build/results/converter_jitter_$(CORNER).txt 2>&1; status=$$?; \
	{ echo "# Written by 'make converter-jitter CORNER=$(CORNER)' (benches/converter_jitter.py, schematic, tree at $$tree before the run), exit status $$status"; \
	  cat build/results/converter_jitter_$(CORNER).txt; } > doc/results/converter_jitter_$(CORNER).txt; \
	cat doc/results/converter_jitter_$(CORNER).txt; exit $$status

# Divider edge jitter from the third CML stage to fb, seeded noise and sine currents, at one corner.
# JOBS ngspice runs at once, each on one thread.
.PHONY: divider-jitter

divider-jitter: setup
	@mkdir -p doc/results build/results
	@tree=$$(git describe --always --dirty); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH /usr/bin/time -f "%U %S" -o build/results/divider_jitter_$(CORNER).cpu \
	    python3 benches/divider_jitter.py --corner $(CORNER) --jobs $(JOBS) > build/results/divider_jitter_$(CORNER).txt 2>&1; status=$$?; \
	{ echo "# Written by 'make divider-jitter CORNER=$(CORNER) JOBS=$(JOBS)' (benches/divider_jitter.py --corner $(CORNER) --jobs $(JOBS), schematic, tree at $$tree before the run), exit status $$status"; \
	  cat build/results/divider_jitter_$(CORNER).txt; \
	  awk 'NF == 2 && $$1 ~ /^[0-9.]+$$/ { printf "cpu_s_all_processes                          = %.1f\n", $$1 + $$2 }' build/results/divider_jitter_$(CORNER).cpu; \
	} > doc/results/divider_jitter_$(CORNER).txt; \
	cat doc/results/divider_jitter_$(CORNER).txt; exit $$status

# ------------------------------------------------------------------------------
# Phase-domain model bench, results recorded in doc/results
# ------------------------------------------------------------------------------

.PHONY: model model-corners model-stages

# On the core that make extract wrote, as signoff simulates it. The plot stays
# in build/model, because doc/phase_noise_CORNER.png are the CI run's.
# make model-stages takes the divider source from every stage (the step run
# of ricq.divider_noise, 830 to 990 CPU s a corner more) and records it in
# doc/results/model-stages_CORNER.txt; the CI bench does not run it.
MODEL_NAME  = model
MODEL_FLAGS =
model: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/$(MODEL_NAME)
	tree=$$(git describe --always --dirty); \
	RICQ_CORE_NETLIST=$(CURDIR)/$(CORE_NETLIST) PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    /usr/bin/time -f "%U %S" -o build/$(MODEL_NAME)/$(CORNER).cpu python3 benches/model_bench.py \
	    --corner $(CORNER) $(MODEL_FLAGS) --folder build/$(MODEL_NAME)/$(CORNER) \
	    --plot build/$(MODEL_NAME)/phase_noise_$(CORNER).png > build/$(MODEL_NAME)/$(CORNER).txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make $(MODEL_NAME) CORNER=$(CORNER)' (benches/model_bench.py $(MODEL_FLAGS), $(CORE_TAG)), exit status $$status"; \
	  cat build/$(MODEL_NAME)/$(CORNER).txt; \
	  awk 'NF == 2 { printf "# CPU of the run: %.1f s, user and system with every child\n", $$1 + $$2 }' \
	      build/$(MODEL_NAME)/$(CORNER).cpu; } > doc/results/$(MODEL_NAME)_$(CORNER).txt; \
	cat doc/results/$(MODEL_NAME)_$(CORNER).txt; exit $$status

model-stages:
	@$(MAKE) --no-print-directory model MODEL_NAME=model-stages MODEL_FLAGS=--divider-stages CORNER=$(CORNER)

model-corners:
	@status=0; for corner in $(LIMIT_CORNERS); do \
	    $(MAKE) --no-print-directory model CORNER=$$corner || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Supply pushing at every corner, recorded in doc/results/pushing.txt
# ------------------------------------------------------------------------------

.PHONY: pushing

# The top level on vdd +-20 mV with vctrl held at the 200 MHz lock of each
# corner's doc/results/model_CORNER.txt, on the core that make extract wrote
pushing: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/pushing
	@tree=$$(git describe --always --dirty); rm -rf build/pushing/runs; \
	RICQ_CORE_NETLIST=$(CURDIR)/$(CORE_NETLIST) PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    /usr/bin/time -f "%U %S" -o build/pushing/cpu python3 benches/pushing_bench.py --folder build/pushing/runs \
	    > build/pushing/output.txt 2>&1; status=$$?; \
	{ echo "# Written by 'make pushing' (benches/pushing_bench.py, $(CORE_TAG)), exit status $$status"; \
	  cat build/pushing/output.txt; \
	  awk 'NF == 2 { printf "# CPU of the run: %.1f s, user and system with every child\n", $$1 + $$2 }' \
	      build/pushing/cpu; } > doc/results/pushing.txt; \
	cat doc/results/pushing.txt; exit $$status

# ------------------------------------------------------------------------------
# QVCO at one corner and at the crossings, results recorded in doc/results
# ------------------------------------------------------------------------------

.PHONY: qvco-crossings sim-qvco

# Replaces the generic block bench rule for the QVCO, which has no corner.
# The full band table, trim sweep and tuning plot on the extracted core.
# ss_bcs and ff_wcs are crossings too, whose records take qvco_CROSSING.txt,
# so the full bench's record there is qvco_full_CORNER.txt.
QVCO_RECORD = doc/results/$(if $(filter $(CROSSINGS),$(CORNER)),qvco_full,qvco)_$(CORNER).txt

bench-qvco: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/qvco
	tree=$$(git describe --always --dirty); \
	RICQ_CORE_NETLIST=$(CURDIR)/$(CORE_NETLIST) PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    python3 benches/qvco_bench.py --corner $(CORNER) --full \
	    --folder build/qvco/full_$(CORNER) --plot doc/qvco_tuning_$(CORNER).png > build/qvco/full_$(CORNER).txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make bench-qvco CORNER=$(CORNER)' (benches/qvco_bench.py --full, $(CORE_TAG)), exit status $$status"; \
	  cat build/qvco/full_$(CORNER).txt; } > $(QVCO_RECORD); \
	cat $(QVCO_RECORD); exit $$status

# The qvco bench under signoff at one corner, on the core that make extract
# wrote, recorded in doc/results/signoff_qvco_CORNER.txt
sim-qvco: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/results
	@run=signoff_qvco_$(CORNER); tree=$$(git describe --always --dirty); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH /usr/bin/time -f "%U %S" -o build/results/$$run.cpu \
	    signoff sim signoff/ricq.toml qvco --corner $(CORNER) --out build/signoff/$$run > build/results/$$run.txt 2>&1; \
	status=$$?; \
	{ echo "# signoff sim signoff/ricq.toml qvco --corner $(CORNER) ($(CORE_TAG)), exit status $$status"; \
	  cat build/results/$$run.txt; echo; \
	  cat build/signoff/$$run/spec/qvco/*/command.log; \
	  awk 'NF == 2 { printf "# CPU of the run: %.1f s, user and system with every child\n", $$1 + $$2 }' \
	      build/results/$$run.cpu; } > doc/results/$$run.txt; \
	cat doc/results/$$run.txt; exit $$status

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
	tree=$$(git describe --always --dirty); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/$(BLOCK)_bench.py --corner $* > build/$(BLOCK)_$*.txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make bench-$(BLOCK)-$*' (benches/$(BLOCK)_bench.py --corner $*, schematic, tree at $$tree before the run), exit status $$status"; \
	  cat build/$(BLOCK)_$*.txt; } > doc/results/$(BLOCK)_$*.txt; \
	cat doc/results/$(BLOCK)_$*.txt; exit $$status

# One sample straight from the bench, and the detector's settling after fixed
# code jumps, both on the drawn core, recorded with the CPU time of the run
SEED  ?= 1
ORDER ?= natural

.PHONY: iq-sample iq-settling

iq-sample iq-settling: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/results
	@case $@ in \
	    iq-sample)   arguments="benches/iq_bench.py --corner $(CORNER) --seed $(SEED)"; \
	                 record=iq_$(CORNER)_seed$(SEED) ;; \
	    iq-settling) arguments="benches/iq_settling.py --corner $(CORNER) --seed $(SEED) --order $(ORDER)"; \
	                 record=iq_settling_$(CORNER) ;; \
	esac; \
	tree=$$(git describe --always --dirty); \
	RICQ_CORE_NETLIST=$(CURDIR)/$(CORE_NETLIST) PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    /usr/bin/time -f "%U %S" -o build/results/$$record.cpu \
	    python3 $$arguments > build/results/$$record.txt 2>&1; status=$$?; \
	{ echo "# python3 $$arguments ($(CORE_TAG)), exit status $$status"; \
	  cat build/results/$$record.txt; \
	  awk 'NF == 2 { printf "# CPU of the run: %.1f s, user and system with every child\n", $$1 + $$2 }' \
	      build/results/$$record.cpu; } > doc/results/$$record.txt; \
	cat doc/results/$$record.txt; exit $$status

# Drift of the I/Q error at the code trimmed at -40 C, read at 125 C, at tt and
# 1.2 V on the drawn core. Seeds other than 1 to 8 take a record of their own.
# The run folders are cleared first, so that no waveform of an earlier run is read.
SEEDS ?= 1 2 3 4 5 6 7 8
JOBS  ?= 2

.PHONY: iq-drift

iq-drift: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/iq_drift
	@seeds="$(strip $(SEEDS))"; \
	if [ "$$seeds" = "1 2 3 4 5 6 7 8" ]; then record=iq_drift; else record=iq_drift_seeds_$$(echo $$seeds | tr ' ' _); fi; \
	rm -rf build/iq_drift/$$record; tree=$$(git describe --always --dirty); \
	RICQ_CORE_NETLIST=$(CURDIR)/$(CORE_NETLIST) PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    python3 benches/iq_drift.py --seeds $$seeds --jobs $(JOBS) --folder build/iq_drift/$$record \
	    > build/iq_drift/$$record.txt 2>&1; status=$$?; \
	{ echo "# Written by 'make iq-drift SEEDS=\"$$seeds\" JOBS=$(JOBS)' (benches/iq_drift.py --seeds $$seeds --jobs $(JOBS), $(CORE_TAG)), exit status $$status"; \
	  cat build/iq_drift/$$record.txt; } > doc/results/$$record.txt; \
	cat doc/results/$$record.txt; exit $$status

# signoff runs the samples; at most two run at once on a shared machine
bench-iq-%: setup
	@mkdir -p doc/results build
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/ricq.toml iq --corner $* --samples 8 > build/iq_$*.txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make bench-iq-$*' (signoff sim signoff/ricq.toml iq --corner $* --samples 8, core extracted), exit status $$status"; \
	  cat build/iq_$*.txt; } > doc/results/iq_$*.txt; \
	cat doc/results/iq_$*.txt; exit $$status

# ------------------------------------------------------------------------------
# Loop bench: full transistor lock and recorded checks
# ------------------------------------------------------------------------------

.PHONY: loop-corners loop-checks

LOOP_JOBS ?= 2

# The whole loop on transistors with the drawn core, 1.0 us from a 250 ps error,
# about 100 CPU minutes a corner, and the model from the same start

loop-corners: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/loop-corners
	tree=$$(git describe --always --dirty); \
	RICQ_CORE_NETLIST=$(CURDIR)/$(CORE_NETLIST) PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    python3 benches/loop_bench.py --runs full --corner $(CORNER) --folder build/loop-corners/$(CORNER) \
	    > build/loop-corners/$(CORNER).txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make loop-corners CORNER=$(CORNER)' (benches/loop_bench.py --runs full, $(CORE_TAG)), exit status $$status"; \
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

# ------------------------------------------------------------------------------
# QVCO core layout
# ------------------------------------------------------------------------------

.PHONY: layout layout-plot extract

# The kit's PCells need KLayout's own Python, which the machine names PYTHON_EXE.
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/ricq_qvco_core.py

layout-plot:
	$(PYTHON_EXE) layout/ricq_qvco_core.py --png doc/qvco_core_layout.png

# Magic's extraction, its fingers merged and small couplings grounded
extract: layout
	signoff extract signoff/ricq.toml ricq_qvco_core -D core_netlist=
	python3 -m ricq.extraction build/extracted/ricq_qvco_core.spice $(CORE_NETLIST)

.PHONY: finger-reading

# The core's cross-coupled NMOS drawn alone, read by Magic, the kit's KLayout
# LVS deck and the schematic at tt, in doc/results/finger_reading.txt
finger-reading: setup
	@mkdir -p build/fingers doc/results
	$(PYTHON_EXE) layout/finger_check.py
	@tree=$$(git describe --always --dirty); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/finger_reading.py --tree $$tree --kit-python $(PYTHON_EXE)

# ------------------------------------------------------------------------------
# Drawn QVCO core: core bench and the extracted core against its schematic
# ------------------------------------------------------------------------------

CORE_VIEW ?= schematic
core_view_schematic := --schematic
core_view_extracted :=
core_note_schematic :=
core_note_extracted  = ; layout md5 $$(md5sum < build/gds/ricq_qvco_core.gds | cut -c1-32), netlist md5 $$(md5sum < $(CORE_NETLIST) | cut -c1-32), tree at $$tree before the run

.PHONY: core core-compare core-checks

# One corner of the core bench on one view, recorded in doc/results/core_CORNER_VIEW.txt
core: setup
	$(if $(filter schematic extracted,$(CORE_VIEW)),,$(error CORE_VIEW is schematic or extracted))
	@mkdir -p doc/results build/results
	@run=core_$(CORNER)_$(CORE_VIEW); tree=$$(git describe --always --dirty); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH /usr/bin/time -f "%U %S" -o build/results/$$run.cpu \
	    signoff sim signoff/ricq_qvco_core.toml core --corner $(CORNER) \
	    $(core_view_$(CORE_VIEW)) --out build/signoff/$$run > build/results/$$run.txt 2>&1; status=$$?; \
	{ echo "# signoff sim signoff/ricq_qvco_core.toml core --corner $(CORNER) $(core_view_$(CORE_VIEW)) ($(CORE_VIEW)$(core_note_$(CORE_VIEW))), exit status $$status"; \
	  cat build/results/$$run.txt; echo; \
	  cat build/signoff/$$run/spec/core/*/command.log; \
	  awk 'NF == 2 { printf "# CPU of the run: %.1f s, user and system with every child\n", $$1 + $$2 }' \
	      build/results/$$run.cpu; } > doc/results/$$run.txt; \
	cat doc/results/$$run.txt; exit $$status

# DRC, LVS and extraction of the drawn core and its planted fault, recorded in
# doc/results/core_checks.txt
core-checks: layout
	@mkdir -p doc/results build/results
	@tree=$$(git describe --always --dirty); \
	signoff run signoff/ricq_qvco_core.toml --only drc,lvs,pex,faults -v > build/results/core_checks.txt 2>&1; \
	status=$$?; \
	{ echo "# signoff run signoff/ricq_qvco_core.toml --only drc,lvs,pex,faults -v (layout md5 $$(md5sum < build/gds/ricq_qvco_core.gds | cut -c1-32), tree at $$tree before the run), exit status $$status"; \
	  cat build/results/core_checks.txt; } > doc/results/core_checks.txt; \
	cat doc/results/core_checks.txt; exit $$status

# qvco and iq benches through signoff/ricq.toml with and without --schematic
core-compare: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/core_compare.py --corner $(CORNER)

# ------------------------------------------------------------------------------
# Planted faults of the bank and the power-down, each in a scratch copy
# ------------------------------------------------------------------------------

.PHONY: fault-bank fault-power-down

# tests/faults/PATCH.patch in a copy of the tree with this tree's drawn and
# extracted core, through signoff's BENCH bench at tt, recorded in
# doc/results/fault_PATCH_tt.txt; signoff run judges each fault itself
# $(call fault_in_copy,PATCH,BENCH)
define fault_in_copy
	$(NEED_CORE)
	@mkdir -p doc/results
	rm -rf build/checks/$1 && mkdir -p build/checks/$1/tree/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/checks/$1/tree
	cp -r build/gds build/extracted build/checks/$1/tree/build/
	patch -p1 -s -d build/checks/$1/tree < tests/faults/$1.patch
	@tree=$$(git describe --always --dirty); \
	cd build/checks/$1/tree && PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    signoff sim signoff/ricq.toml $2 --corner tt --out ../run > ../output.txt 2>&1; \
	status=$$?; \
	{ echo "# signoff sim signoff/ricq.toml $2 --corner tt in a copy with tests/faults/$1.patch ($(CORE_TAG)), exit status $$status"; \
	  cat ../output.txt; echo; cat ../run/spec/$2/tt/command.log; } > $(CURDIR)/doc/results/fault_$1_tt.txt; \
	cat $(CURDIR)/doc/results/fault_$1_tt.txt
endef

fault-bank: setup
	$(call fault_in_copy,bank_bits_swapped,qvco)

fault-power-down: setup
	$(call fault_in_copy,cml_bias_unswitched,power_down)

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

SIGNOFF_RUN ?= build/signoff
RUN         ?= signoff run in build/signoff

.PHONY: datasheet datasheet-plots eye-closure bench-times power

# Row tables of doc/datasheet.rst from a signoff run folder
datasheet: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m ricq.datasheet --folder $(SIGNOFF_RUN) --run "$(RUN)"

# Eye closure at 25.6 Gb/s from the run's iq samples and model jitter
eye-closure: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m ricq.eye --folder $(SIGNOFF_RUN) --run "$(RUN)"

# Longest run of every bench against its minutes
bench-times: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m ricq.bench_times --folder $(SIGNOFF_RUN)

# Band ends from the run's QVCO bench, and the lock and phase-noise plots that its loop and model benches wrote
datasheet-plots: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 -m ricq.datasheet --folder $(SIGNOFF_RUN) --run "$(RUN)" \
	    --output build/datasheet_rows.rst --band-plot doc/qvco_bands.png
	@for corner in tt ss ff; do \
	    cp $(SIGNOFF_RUN)/ricq/spec/loop/$$corner/lock.png doc/lock_$$corner.png || exit 1; \
	    cp $(SIGNOFF_RUN)/ricq/spec/model/$$corner/phase_noise_$$corner.png doc/phase_noise_$$corner.png || exit 1; \
	done

# Supply current of each block at tt, enabled and with en low, on the core that make extract wrote
power: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/power
	tree=$$(git describe --always --dirty); \
	RICQ_CORE_NETLIST=$(CORE_NETLIST) PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    python3 benches/power_bench.py --corner tt --folder build/power/tt > build/power/tt.txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make power' (benches/power_bench.py --corner tt, $(CORE_TAG)), exit status $$status"; \
	  cat build/power/tt.txt; } > doc/results/power_tt.txt; \
	cat doc/results/power_tt.txt; exit $$status

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------

.PHONY: power-corners

# Header drop with the loop running at the corners and crossings, and the
# start at en where the cores are slowest and fastest, on the core that make
# extract wrote
power_case_ss         := --corner ss --cases enabled
power_case_ff         := --corner ff --cases enabled
power_case_ff_warm    := --corner ff --temp 27 --cases enabled
power_case_ss_cold    := --corner ss --temp -40 --vdd 1.14 --cases enabled,start
power_case_ff_hot_low := --corner ff --temp 125 --vdd 1.14 --cases enabled,start

# Current with en low at the operating point, at the five corners of the lock
# and where the leakage is largest
power_case_tt_off     := --corner tt --cases disabled
power_case_ss_off     := --corner ss --cases disabled
power_case_ff_off     := --corner ff --cases disabled
power_case_ss_bcs_off := --corner ss_bcs --cases disabled
power_case_ff_wcs_off := --corner ff_wcs --cases disabled
power_case_ff_hot_off := --corner ff --temp 125 --vdd 1.14 --cases disabled

# The 200 MHz reference left running with en low
power_case_tt_reference := --corner tt --cases reference

# Wake of the bias, cores and divider from en over 500 ns, about 24 CPU minutes each; the
# three are meant to run side by side (make -j3 power-wake)
power_case_tt_wake    := --corner tt --cases start
power_case_ss_wake    := --corner ss --cases start
power_case_ff_wake    := --corner ff --cases start

POWER_OFF   := tt_off ss_off ff_off ss_bcs_off ff_wcs_off ff_hot_off
POWER_WAKE  := tt_wake ss_wake ff_wake
POWER_CASES := ss ff ff_warm ss_cold ff_hot_low $(POWER_OFF) tt_reference $(POWER_WAKE)
POWER_RUNS  := $(addprefix power-,$(POWER_CASES))

.PHONY: $(POWER_RUNS) power-off power-wake

power-corners: $(POWER_RUNS)

power-off: $(addprefix power-,$(POWER_OFF))

power-wake: $(addprefix power-,$(POWER_WAKE))

# One case, recorded in doc/results/power_CASE.txt
$(POWER_RUNS): power-%: setup
	$(NEED_CORE)
	@mkdir -p doc/results build/power
	@tree=$$(git describe --always --dirty); \
	RICQ_CORE_NETLIST=$(CORE_NETLIST) PATH=$(CURDIR)/$(VENV)/bin:$$PATH \
	    python3 benches/power_bench.py $(power_case_$*) --folder build/power/$* > build/power/$*.txt 2>&1; \
	status=$$?; \
	{ echo "# Written by 'make power-$*' (benches/power_bench.py $(power_case_$*), $(CORE_TAG)), exit status $$status"; \
	  cat build/power/$*.txt; } > doc/results/power_$*.txt; \
	cat doc/results/power_$*.txt; exit $$status

# Logic through the OpenROAD flow
# ------------------------------------------------------------------------------

.PHONY: flow flow-plot

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

# flow/run.sh on one core, then the routed block timed at the slow and fast corners
flow: setup
	@mkdir -p doc/results build/results
	@start=$$(date +%s); tree=$$(git describe --always --dirty); \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/flow_bench.py > build/results/flow.txt 2>&1; status=$$?; \
	{ echo "# python3 benches/flow_bench.py (flow/run.sh, FLOW_HOME $(FLOW_HOME), RTL through the stock OpenROAD flow, tree at $$tree before the run), exit status $$status"; \
	  cat build/results/flow.txt; \
	  echo "wall_s           = $$(( $$(date +%s) - start ))"; } > doc/results/flow.txt; \
	cat doc/results/flow.txt; exit $$status

# Picture of the last routed block, titled with the figures of its run
flow_figure = $$(awk '$$1 == "$(1)" {print $$3}' doc/results/flow.txt)

flow-plot:
	$(PYTHON_EXE) flow/plot.py build/flow/results/ihp-sg13g2/ricq_logic/base/6_final.gds doc/logic_layout.png \
	    --title "ricq_logic, make flow: setup $(call flow_figure,setup_slack_ns) ns, hold $(call flow_figure,hold_slack_ns) ns, $(call flow_figure,route_violations) violations"

# Crossings: each block's shortest bench once at every crossing
# ------------------------------------------------------------------------------

CROSSING_BLOCKS := qvco bias buf cp pfd comp iqdet
CROSSING_ORDER  := qvco bias buf cp comp iqdet divider pfd
CROSSING_GDS    := build/gds/ricq_qvco_core.gds

crossing_args_pfd   :=
crossing_args_cp    :=
crossing_args_bias  :=
crossing_args_buf   :=
crossing_args_iqdet := --nominal --workers 1
crossing_args_comp  := --nominal --workers 1
crossing_args_qvco   = --band-ends --workers 1 --folder build/qvco/crossing_$(2)

crossing_view_qvco   = extracted, reduced netlist, layout md5 $$(md5sum < $(CROSSING_GDS) | cut -c1-32)

CROSSING_TARGETS := $(foreach b,$(CROSSING_BLOCKS),$(addprefix crossing-$(b)-,$(CROSSINGS)))

.PHONY: crossings crossings-table $(CROSSING_TARGETS)

# One run after another, so that only one ngspice runs at a time
crossings: setup
	@status=0; \
	for block in $(CROSSING_ORDER); do \
	    for crossing in $(CROSSINGS); do \
	        $(MAKE) --no-print-directory crossing-$$block-$$crossing || status=1; \
	    done; \
	done; \
	$(MAKE) --no-print-directory crossings-table || status=1; \
	exit $$status

crossings-table: setup
	@mkdir -p doc/results build/results
	@PATH=$(CURDIR)/$(VENV)/bin:$$PATH python3 benches/crossing_table.py --results doc/results \
	    > build/results/crossings.txt; status=$$?; \
	{ echo "# benches/crossing_table.py on doc/results/BLOCK_CROSSING.txt, exit status $$status"; \
	  cat build/results/crossings.txt; } > doc/results/crossings.txt; \
	cat doc/results/crossings.txt; exit $$status

# One block at one crossing, recorded in doc/results/BLOCK_CROSSING.txt
$(CROSSING_TARGETS): crossing-%: setup
	@mkdir -p doc/results build/results
	@block=$(word 1,$(subst -, ,$*)); crossing=$(word 2,$(subst -, ,$*)); \
	$(if $(filter crossing-qvco-%,$@),test -f $(CORE_NETLIST) || { echo "$(CORE_NETLIST) missing: make extract" >&2; exit 1; }; \
	    export RICQ_CORE_NETLIST=$(CORE_NETLIST); view="$(call crossing_view_qvco)";,view=schematic;) \
	view="$$view, tree at $$(git describe --always --dirty) before the run"; \
	arguments="$(crossing_$(word 2,$(subst -, ,$*))) $(call crossing_args_$(word 1,$(subst -, ,$*)),,$(word 2,$(subst -, ,$*)))"; \
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH /usr/bin/time -f "%U %S" -o build/results/$*.cpu \
	    python3 benches/$${block}_bench.py $$arguments > build/results/$*.txt 2>&1; status=$$?; \
	{ echo "# benches/$${block}_bench.py $$arguments at $$crossing ($$view), exit status $$status"; \
	  cat build/results/$*.txt; \
	  awk 'NF == 2 { printf "# CPU of the run: %.1f s, user and system with every child\n", $$1 + $$2 }' \
	      build/results/$*.cpu; } > doc/results/$${block}_$$crossing.txt; \
	cat doc/results/$${block}_$$crossing.txt; exit $$status
