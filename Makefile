# ============================================================================
# Makefile   tests, sign-off and design runs of sutchoprfdet
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff pending channel temperature

# tests, then sign-off of every configuration
check: test signoff pending

test:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# whole channel at the typical corner, figures printed
channel:
	$(SIGNOFF) sim signoff/sutchoprfdet.toml channel --corner tt

# detector and amplifier over the temperature range at each corner
temperature:
	@for corner in tt slow fast; do \
	  $(SIGNOFF) sim signoff/sutchoprfdet.toml detector --corner $$corner --at temp=0,27,70 || exit 1; \
	  $(SIGNOFF) sim signoff/sutchoprfdet.toml loop --corner $$corner --at temp=0,27,70 || exit 1; \
	done
