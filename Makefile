PYTHON ?= python3
CORNER ?= tt
VDDL ?= 1.8
VDDH ?= 5.0
TEMP ?= 27
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim trim corners mismatch test signoff check duty datasheet clean

all: check

sim:
	$(PYTHON) -m gatedriver.commands sim --corner $(CORNER) --vddl $(VDDL) --vddh $(VDDH) --temp $(TEMP)

trim:
	$(PYTHON) -m gatedriver.commands trim --corner $(CORNER)

# Recorded runs outside CI (doc/corners.md and doc/mismatch.md)
corners:
	$(PYTHON) -m gatedriver.commands corners --jobs $(JOBS)

mismatch:
	$(PYTHON) -m gatedriver.commands mismatch --jobs $(JOBS)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff
	@echo "open items in signoff/pending:"
	@cat signoff/pending

# Not built yet, and listed in signoff/pending
duty datasheet:
	@echo "make $@ is not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
