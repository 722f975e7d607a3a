SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN := signoff/azune.toml

.PHONY: all typical shifter sweep-tt test signoff pytest pending clean

all: typical

# MAIN JOB
typical:
	$(SIGNOFF) sim $(MAIN) tonic --corner tt --samples 0 --at vdd=0.40
	$(SIGNOFF) sim $(MAIN) power --corner tt --at vdd=0.40

shifter:
	$(SIGNOFF) sim $(MAIN) shifter --corner tt

sweep-tt:
	$(SIGNOFF) sim $(MAIN) sweep --corner tt --at vdd=0.40

# CI
test: signoff pending pytest

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
