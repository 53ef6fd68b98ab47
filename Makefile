# Tobiq build and checks

CORNER ?= tt_1v80_27C
CONFIG := signoff/tobiq.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF := signoff

.PHONY: all corner sim trim test check signoff results budget layout lvs pex model-check datasheet crossings

all: check

# Check CORNER before anything runs, because signoff empties a bench's run
# folder before it rejects a corner name.
corner:
	@tclsh tcl/config.tcl corners $(CONFIG) $(CORNER)

# Run every bench of the configuration once at one corner, without mismatch samples.
sim: corner
	@failed=""; \
	for bench in $$(tclsh tcl/config.tcl benches $(CONFIG)); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "make sim: failed or missed at $(CORNER):$$failed" >&2; exit 1; fi

# Run the production trim search and print the step, the codes and f0.
trim: corner
	@$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER) --samples 0

test:
	tclsh tests/all.tcl

# Tests, then signoff on every configuration; SIGNOFF FAIL stops the run.
check: test signoff

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# Parts that are not built yet fail, so that nothing reads them as done.
budget layout lvs pex model-check datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

# Copy the figures of the last signoff run into the README's results table.
results:
	tclsh tcl/results.tcl build/signoff/tobiq $(CONFIG) README.md

# Run each block's shortest bench at the crossings of the ranges, outside CI.
crossings:
	tclsh tcl/crossings.tcl $(CONFIG) doc/crossings.md
