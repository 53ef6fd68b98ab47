# Tobiq build and checks

CORNER ?= tt_1v80_27C
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise thd band power startup startup_slow startup_hold loop headroom tempco
SIGNOFF := signoff

.PHONY: all sim trim test check signoff results budget layout lvs pex model-check datasheet crossings

all: check

# Run every bench once at one corner, without mismatch samples.
sim:
	@for bench in $(BENCHES); do \
		echo "== $$bench at $(CORNER)"; \
		$(SIGNOFF) sim signoff/tobiq.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# Run the production trim search and print the codes it chose.
trim:
	@$(SIGNOFF) sim signoff/tobiq.toml ac --corner $(CORNER) --samples 0 | grep -E 'trim|f0_khz'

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
budget layout lvs pex model-check datasheet crossings:
	@echo "make $@: not built yet; see signoff/pending" >&2
	@exit 1

# Copy the figures of the last signoff run into the README's results table.
results:
	@test -f build/signoff/tobiq/spec/values.csv || { echo "make results: run signoff first" >&2; exit 1; }
	tclsh tcl/results.tcl build/signoff/tobiq/spec/values.csv "signoff run signoff/tobiq.toml on commit $$(git rev-parse --short HEAD)" README.md
