PYTHON ?= python3
CORNER ?= tt
VDDL ?= 1.8
VDDH ?= 5.0
TEMP ?= 27
VIEW ?= schematic
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := core driver uvlo
LAYOUTS := $(LEAVES:%=build/layout/%.gds) build/layout/bondpadgatedriver.gds
EXTRACTIONS := $(LEAVES:%=build/extracted/%.spice) build/extracted/bondpadgatedriver.spice

.PHONY: all sim trim corners mismatch offset steps pulses bias_delay bond_wire test layout extract model signoff check duty datasheet codes pulse_plot uvlo_plot clean

all: check

sim: $(if $(filter extracted,$(VIEW)),$(EXTRACTIONS))
	$(PYTHON) -m gatedriver.commands sim --corner $(CORNER) --vddl $(VDDL) --vddh $(VDDH) --temp $(TEMP) --view $(VIEW)

trim: $(if $(filter extracted,$(VIEW)),$(EXTRACTIONS))
	$(PYTHON) -m gatedriver.commands trim --corner $(CORNER) --view $(VIEW)

# Recorded runs outside CI, judged by signoff on runs/crossings.toml
CROSSINGS := sf_weak_cold,sf_weak_hot,sf_strong_cold,sf_strong_hot,fs_weak_cold,fs_weak_hot,fs_strong_cold,fs_strong_hot,ff_strong_hot,ss_low_cold,ss_low_hot
VIEW_FLAG = $(if $(filter schematic,$(VIEW)),--schematic)

corners: $(LAYOUTS)
	signoff sim runs/crossings.toml delay short_pulse supply_step powerup function bias_open glitch brownout uvlo \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/corners-$(VIEW) $(VIEW_FLAG)

mismatch: $(LAYOUTS)
	signoff sim runs/crossings.toml distortion function --corner ss_hot,ss_cold,ff_cold --samples 20 \
		-j $(JOBS) --out build/mismatch-$(VIEW) $(VIEW_FLAG)

MODEL = build/model/bondpadgatedriver.osdi

model: $(MODEL)

$(MODEL): model/bondpadgatedriver.va
	mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Datasheet sweeps outside CI, on the extracted core and driver, each writing doc/results/*.csv
CORNERS ?= tt,ss_hot,ss_cold,ff_cold
SWEEPS := offset steps pulses bias_delay bond_wire

$(SWEEPS): JOBS = 3
$(SWEEPS): $(EXTRACTIONS)
	$(PYTHON) -m gatedriver.margins $@ --corner $(CORNERS) --jobs $(JOBS)

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

# The top cell places the leaves from their own builds.
build/layout/bondpadgatedriver.gds: $(LEAVES:%=build/layout/%.gds)

# Each script runs in a folder of its own, so the generated devices of one never meet the other's.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -q "^Error" build/layout/$*/magic.log && { grep "^Error" build/layout/$*/magic.log; exit 1; } || true
	cp build/layout/$*/$*.gds $@

extract: $(EXTRACTIONS)

build/extracted/%.spice: build/layout/%.gds cells/%.spice
	signoff extract signoff/$*.toml $*

build/extracted/bondpadgatedriver.spice: build/layout/bondpadgatedriver.gds $(wildcard cells/*.spice)
	signoff extract signoff/macro.toml bondpadgatedriver

doc/plots/layout.png: build/layout/bondpadgatedriver.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@ 900

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test layout model signoff
	@echo "open items in signoff/pending:"
	@cat signoff/pending

# Recorded outside CI: the model's duty transfer, with parameters from block runs of the
# extracted core at the corner
duty: VIEW = extracted
duty: $(EXTRACTIONS) $(MODEL)
	$(PYTHON) -m gatedriver.commands duty --corner $(CORNER) --view $(VIEW) \
		--table doc/results/duty_$(CORNER).csv --plot $(if $(filter tt,$(CORNER)),doc/plots/duty.png,doc/plots/duty_$(CORNER).png)

# DATASHEET
# The datasheet reads what the last signoff runs left, so it never runs signoff itself.
SIGNOFF_LEFT := $(foreach name,bondpadgatedriver core driver macro uvlo,build/signoff/$(name)/report.json build/signoff/$(name)/spec/table.md) \
	build/signoff/bondpadgatedriver/spec/values.csv

datasheet: $(SIGNOFF_LEFT)
	$(PYTHON) -m gatedriver.datasheet

$(SIGNOFF_LEFT):
	@echo "$@ is missing: run make check first"; exit 1

# Recorded sweeps on the extracted core, outside CI
codes: $(EXTRACTIONS)
	$(PYTHON) -m gatedriver.sweeps codes --folder build/codes

pulse_plot: $(EXTRACTIONS)
	$(PYTHON) -m gatedriver.sweeps pulse --folder build/pulse_plot

uvlo_plot: $(EXTRACTIONS)
	$(PYTHON) -m gatedriver.sweeps uvlo --folder build/uvlo_plot

clean:
	rm -rf build
