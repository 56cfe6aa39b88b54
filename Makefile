CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/dahsampler.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER_NETLIST := build/sequencer/sequencer.spice

export TMPDIR ?= /tmp

.PHONY: all sequencer sim wake loop psrr startup noise test pytest signoff clean

all: sequencer

sequencer: $(SEQUENCER_NETLIST)

$(SEQUENCER_NETLIST): rtl/sequencer.sv scripts/synth_sequencer.py
	python3 scripts/synth_sequencer.py

sim wake loop psrr startup noise: $(SEQUENCER_NETLIST)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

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
