# Tobiq build and checks

CORNER ?= tt_1v80_27C
CONFIG := signoff/tobiq.toml
DRAWN := signoff/tobiq_a1.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF := signoff
JOBS ?= $(shell nproc)
RUN := build/signoff/tobiq
RECORDS := build/records
RECORD_JOBS ?= $(shell echo $$(( $(JOBS) < 5 ? $(JOBS) : 5 )))
STAMP := { git rev-parse --short HEAD; git diff --quiet HEAD || echo "with uncommitted changes"; } 2>/dev/null | paste -sd' '

# Benches that make sim leaves out: the swing search takes a quarter of an
# hour a corner, and make records runs it.
SIM_BENCHES := tclsh tcl/config.tcl benches $(CONFIG) | grep -vx -e swingsearch

.PHONY: all corner have-run sim trim test check signoff results budget layout lvs pex plot model-check swing-records records datasheet crossings

all: check

# Check CORNER before anything runs, because signoff empties a bench's run
# folder before it rejects a corner name.
corner:
	@tclsh tcl/config.tcl corners $(CONFIG) $(CORNER)

# Run every bench of the configuration but swingsearch once at one corner,
# without mismatch samples, up to JOBS benches side by side. Each bench's
# output is printed whole when it ends.
sim: corner layout
	@rm -rf build/sim/$(CORNER)
	@mkdir -p build/sim/$(CORNER)
	@echo "== make sim: $$($(SIM_BENCHES) | wc -l) benches at $(CORNER), $(JOBS) at a time"
	@$(SIM_BENCHES) | xargs -P $(JOBS) -I BENCH sh -c \
		'log=build/sim/$(CORNER)/BENCH.log; \
		if $(SIGNOFF) sim $(CONFIG) BENCH --corner $(CORNER) --samples 0 >$$log 2>&1; then result=passed; \
		else result=failed; touch build/sim/$(CORNER)/BENCH.failed; fi; \
		{ echo "== BENCH at $(CORNER): $$result"; cat $$log; } | flock build/sim/$(CORNER) cat'
	@failed=$$(cd build/sim/$(CORNER) && ls *.failed 2>/dev/null | sed 's/\.failed$$//' | paste -sd' '); \
	if [ -n "$$failed" ]; then echo "make sim: failed or missed at $(CORNER): $$failed" >&2; exit 1; fi; \
	echo "make sim: every bench passed at $(CORNER)"

# Run the production trim search and print the step, the codes and f0.
trim: corner layout
	@$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER) --samples 0

test:
	tclsh tests/all.tcl

# Tests, then signoff on every configuration, JOBS benches at a time;
# SIGNOFF FAIL stops the run.
check: test layout signoff

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		stamp=$$($(STAMP)); \
		$(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
		echo "$$stamp" > build/signoff/$$(basename $$config .toml).commit; \
	done

# Fit the model at every corner and compare its f0 with the transistors'.
model-check:
	tclsh tcl/modelcheck.tcl check build/model-check

# Stop with one line when there is no signoff run to read.
have-run:
	@test -f $(RUN)/report.json || { echo "make: no signoff run in $(RUN); run make check first" >&2; exit 1; }

# Search the output level at -60 dB and at 1% THD on the transistors at
# every corner, up to RECORD_JOBS corners side by side. Each corner's log and
# run stay in build/records/CORNER. A corner that fails or prints no level
# fails the target.
swing-records: layout
	@mkdir -p $(RECORDS)
	@tclsh tcl/config.tcl corners $(CONFIG) > $(RECORDS)/corners
	@$(STAMP) > $(RECORDS)/swingsearch.commit
	@echo "== make swing-records: swingsearch at $$(wc -l < $(RECORDS)/corners) corners, $(RECORD_JOBS) at a time"
	@xargs -P $(RECORD_JOBS) -I CORNER sh -c \
		'folder=$(RECORDS)/CORNER; figures=$$folder/swingsearch/spec/swingsearch/CORNER/command.log; \
		mkdir -p $$folder; rm -f $$folder/swingsearch.passed; \
		if $(SIGNOFF) sim $(CONFIG) swingsearch --corner CORNER --samples 0 --out $$folder/swingsearch >$$folder/swingsearch.log 2>&1 \
			&& grep -Eq "^level_60db_mvrms = [0-9]" $$figures && grep -Eq "^level_1pct_mvrms = [0-9]" $$figures; \
		then result=passed; touch $$folder/swingsearch.passed; else result=failed; fi; \
		{ echo "== swingsearch at CORNER: $$result"; cat $$folder/swingsearch.log; } | flock $(RECORDS) cat' < $(RECORDS)/corners
	@failed=$$(for corner in $$(cat $(RECORDS)/corners); do \
		test -f $(RECORDS)/$$corner/swingsearch.passed || echo $$corner; done | paste -sd' '); \
	if [ -n "$$failed" ]; then echo "make swing-records: failed or printed no level at $$failed" >&2; exit 1; fi; \
	echo "make swing-records: both levels found at every corner"

# Records too long for CI: the swing search, and the model fitted in the last
# signoff run. have-run comes first, so that a missing run stops make before
# the search.
records: have-run swing-records
	tclsh tcl/modelcheck.tcl records build/signoff/tobiq build/records

# Print the error budget against the last signoff run.
budget: have-run
	@tclsh tcl/budget.tcl build/signoff/tobiq

# Write the datasheet and its plots from the last signoff run and the records.
datasheet: records
	tclsh tcl/plots.tcl build/signoff/tobiq build/records doc/plots
	tclsh tcl/datasheet.tcl build/signoff/tobiq build/signoff/tobiq build/records doc/datasheet.md
	tclsh tcl/results.tcl build/signoff/tobiq $(CONFIG) doc/datasheet.md

# Copy the figures of the last signoff run into the README's results table.
results: have-run
	tclsh tcl/results.tcl build/signoff/tobiq $(CONFIG) README.md

# Run each block's shortest bench at the crossings of the ranges, outside CI.
crossings:
	tclsh tcl/crossings.tcl $(CONFIG) doc/crossings.md

# Draw the cells into build/layout from their scripts, the leaves first.
layout: build/layout/tobiq_integrator.mag

build/layout/tobiq_integrator.mag: build/layout/tobiq_ota.mag build/layout/tobiq_capbank.mag build/layout/tobiq_trimbuf.mag

build/layout/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	@echo "== drawing $*"
	@$(MAGIC) $< </dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -f $@ || { cat build/layout/$*.log; echo "make layout: $< wrote no $@" >&2; exit 1; }

# Magic DRC, netgen LVS and extraction of the drawn cells, through signoff
lvs: layout
	$(SIGNOFF) run $(DRAWN) --only drc,lvs

pex: layout
	$(SIGNOFF) extract $(DRAWN) tobiq_ota tobiq_capbank tobiq_trimbuf tobiq_integrator

# Plot the drawn integrator for the documents
plot: pex
	$(PYTHON_EXE) layout/plot.py build/extracted/tobiq_integrator.gds tobiq_integrator doc/tobiq_integrator.png
