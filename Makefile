PYTHON ?= python3
CORNER ?= tt
VDDL ?= 1.8
VDDH ?= 5.0
TEMP ?= 27
VIEW ?= schematic
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim trim corners mismatch offset steps pulses bias_delay test layout extract signoff check duty datasheet clean

all: check

sim: $(if $(filter extracted,$(VIEW)),build/extracted/core.spice)
	$(PYTHON) -m gatedriver.commands sim --corner $(CORNER) --vddl $(VDDL) --vddh $(VDDH) --temp $(TEMP) --view $(VIEW)

trim: $(if $(filter extracted,$(VIEW)),build/extracted/core.spice)
	$(PYTHON) -m gatedriver.commands trim --corner $(CORNER) --view $(VIEW)

# Recorded runs outside CI, judged by signoff on runs/crossings.toml
CROSSINGS := sf_weak_cold,sf_weak_hot,sf_strong_cold,sf_strong_hot,fs_weak_cold,fs_weak_hot,fs_strong_cold,fs_strong_hot,ff_strong_hot,ss_low_cold,ss_low_hot
VIEW_FLAG = $(if $(filter schematic,$(VIEW)),--schematic)

corners: build/layout/core.gds
	signoff sim runs/crossings.toml delay short_pulse supply_step powerup function bias_open \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/corners-$(VIEW) $(VIEW_FLAG)

mismatch: build/layout/core.gds
	signoff sim runs/crossings.toml distortion function --corner ss_hot,ss_cold --samples 20 \
		-j $(JOBS) --out build/mismatch-$(VIEW) $(VIEW_FLAG)

# Datasheet sweeps outside CI, on the extracted core, each writing doc/results/*.csv
CORNERS ?= tt,ss_hot,ss_cold,ff_cold
SWEEPS := offset steps pulses bias_delay

$(SWEEPS): JOBS = 3
$(SWEEPS): build/extracted/core.spice
	$(PYTHON) -m gatedriver.sweeps $@ --corner $(CORNERS) --jobs $(JOBS)

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/core.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "^Error" build/layout/magic.log && { grep "^Error" build/layout/magic.log; exit 1; } || true
	test -s $@

extract: build/extracted/core.spice

build/extracted/core.spice: build/layout/core.gds cells/core.spice
	signoff extract signoff/core.toml core

doc/plots/layout.png: build/layout/core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test layout signoff
	@echo "open items in signoff/pending:"
	@cat signoff/pending

# Not built yet, and listed in signoff/pending
duty datasheet:
	@echo "make $@ is not built yet (see signoff/pending)"; exit 1

clean:
	rm -rf build
