CORNER ?= tt
TEMP ?= 27
GAIN2 ?= 0
CONFIG := signoff/dahsampler.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQUENCER_NETLIST := build/sequencer/sequencer.spice
GDS := build/gds/ota.gds
BUILT := $(SEQUENCER_NETLIST) $(GDS)
PDK_ROOT ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
MODEL_SOURCES := benches/model_tb.sv model/dahsampler.sv rtl/sequencer.sv
MODEL := build/model/model_tb.vvp

export TMPDIR ?= /tmp

.PHONY: all sequencer layout layout-png sim wake match gain mode loop psrr startup noise ramp brownout bias_ripple retention extract crossings model logic logic-bench flow plots test pytest signoff clean

all: sequencer layout

sequencer: $(SEQUENCER_NETLIST)

$(SEQUENCER_NETLIST): rtl/sequencer.sv scripts/synth_sequencer.py
	python3 scripts/synth_sequencer.py

layout: $(GDS)

$(GDS): layout/ota.py ip/ota.spice
	python3 layout/ota.py

layout-png: doc/ota_layout.png

doc/ota_layout.png: layout/render.py $(GDS)
	python3 layout/render.py

# signoff sim prints every row that reads the bench it runs, whatever the row's corners and
# conditions, so each run first names the rows that it judges.
JUDGED = python3 tools/judged_rows.py $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

# Every bench simulates the drawn OTA from its extraction, so each waits for the GDS. The match
# and gain benches draw the mismatch samples of their rows. GAIN2=1 runs a bench at gain two.
sim match gain loop psrr noise: $(BUILT)
	@$(JUDGED) --at gain2=$(GAIN2)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP) --at gain2=$(GAIN2)

wake mode startup ramp retention: $(BUILT)
	@$(JUDGED)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP)

brownout: $(BUILT)
	@$(JUDGED) --at dip=1.6,1.5,1.4,1.3,1.2
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP) --at dip=1.6,1.5,1.4,1.3,1.2

# The bias woken under the ripple at the range's lowest supply, vcm at either end of its range
bias_ripple: $(BUILT)
	@$(JUDGED) --at vdd=1.7 --at vcm=0.885,0.915
	signoff sim $(CONFIG) $@ --corner $(CORNER) --at temp=$(TEMP) --at vdd=1.7 --at vcm=0.885,0.915

# Extraction of the drawn OTA, then the whole macro again on it
extract: $(BUILT)
	signoff extract signoff/ota.toml ota
	@python3 tools/judged_rows.py $(CONFIG) sim --corner $(CORNER) --at temp=$(TEMP)
	signoff sim $(CONFIG) sim --corner $(CORNER) --at temp=$(TEMP) --out build/extract

# The model bench compiles the model again in each of its runs, with the parameters it derived
$(MODEL): $(MODEL_SOURCES)
	mkdir -p $(dir $@)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ $(MODEL_SOURCES) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

model: $(MODEL) $(BUILT)
	@$(JUDGED) --at gain2=$(GAIN2)
	signoff sim $(CONFIG) model --corner $(CORNER) --at temp=$(TEMP) --at gain2=$(GAIN2)

# The sequencer through the stock OpenROAD flow, judged at its slow and fast corners
flow:
	python3 scripts/flow_sequencer.py build/flow

# The sequencer RTL in Icarus, around the model and alone through reset
logic-bench:
	python3 scripts/logic_bench.py build/logic

logic: sequencer logic-bench flow

# Corners the ranges allow beyond the locked five, run outside CI and recorded in doc/crossings.md.
# Mismatch samples run at the typical corner unless the corners are named, so they are read from
# benches/crossings.toml.
CROSSINGS = $(shell python3 -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('benches/crossings.toml', 'rb'))['corner']))")
crossings: $(BUILT)
	signoff sim benches/crossings.toml startup loop sim wake wake_twice ramp mode model -j 4 --out build/crossings
	signoff sim benches/crossings.toml sim gain psrr model --at gain2=1 -j 4 --out build/crossings_gain2
	signoff sim benches/crossings.toml brownout --at dip=1.6,1.5,1.4,1.3,1.2 -j 4 --out build/crossings_brownout
	signoff sim benches/crossings.toml bias_ripple --corner $(CROSSINGS) --at vcm=0.885,0.915 --samples 8 -j 4 --out build/crossings_ripple

# Datasheet plots in doc/, from the last sign-off run at tt
plots:
	python3 tools/plots.py

pytest:
	python3 -m pytest -q tests

signoff: $(BUILT)
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

clean:
	rm -rf build
