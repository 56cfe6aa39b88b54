CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/dahsampler.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER_NETLIST := build/sequencer/sequencer.spice

export TMPDIR ?= /tmp

.PHONY: all sequencer sim wake loop psrr startup noise crossings test pytest signoff clean

all: sequencer

sequencer: $(SEQUENCER_NETLIST)

$(SEQUENCER_NETLIST): rtl/sequencer.sv scripts/synth_sequencer.py
	python3 scripts/synth_sequencer.py

.PHONY: layout layout-png

layout: build/gds/ota.gds

build/gds/ota.gds: layout/ota.py ip/ota.spice
	python3 layout/ota.py

layout-png: doc/ota_layout.png

doc/ota_layout.png: layout/render.py build/gds/ota.gds
	python3 layout/render.py

sim wake loop psrr startup noise: $(SEQUENCER_NETLIST)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

# Corners the ranges allow beyond the locked three, run outside CI and recorded in doc/crossings.md
crossings: $(SEQUENCER_NETLIST)
	signoff sim benches/crossings.toml startup loop sim wake wake_twice ramp_enabled -j 4 --out build/crossings

pytest:
	python3 -m pytest -q tests

signoff: $(SEQUENCER_NETLIST)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
