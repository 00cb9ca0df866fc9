# dalstimbalance: build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build
GMID_DEVICES := nfet_01v8 pfet_01v8 nfet_g5v0d10v5 pfet_g5v0d10v5
GMID_TABLES := $(foreach d,$(GMID_DEVICES),$(foreach c,tt ss ff,$(BUILD)/gmid/$(d)_$(c).csv))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all deps gmid rtl layout test channel crossings datasheet signoff release check clean

all: deps gmid rtl layout

# Python packages the project imports
deps: $(BUILD)/deps.stamp
$(BUILD)/deps.stamp: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(BUILD) && touch $@

gmid: $(GMID_TABLES)
$(BUILD)/gmid/%_tt.csv $(BUILD)/gmid/%_ss.csv $(BUILD)/gmid/%_ff.csv: gmid/sweep.py | deps
	$(PYTHON) gmid/sweep.py --devices $* --out $(BUILD)/gmid

rtl: $(BUILD)/rtl/stim_ctrl
$(BUILD)/rtl/stim_ctrl: rtl/stim_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Drawn memory core
layout: $(BUILD)/gds/memcell.gds
$(BUILD)/gds/memcell.gds: layout/memcell.py | deps
	$(PYTHON) layout/memcell.py --out $@

test: all
	$(PYTHON) -m pytest -q tests

# Channel at one corner, with its figures and a plot of one interval
# signoff sim exits non-zero while rows of the bench stay unmeasured (see signoff/pending),
# so its status is reported after the plot rather than stopping before it.
channel: all
	@$(SIGNOFF) sim signoff/channel.toml channel_750 --corner $(CORNER); status=$$?; \
	$(PYTHON) benches/plot_channel.py $(BUILD)/signoff/channel.sim.channel_750/spec/channel_750/$(CORNER) doc/channel_750_$(CORNER).png || exit 1; \
	if [ $$status -ne 0 ]; then echo "signoff sim exited with status $$status: rows without a figure are listed in signoff/pending"; fi

# Shortest bench of each block at the crossings of crossings/crossings.toml, outside CI
# (make crossings BENCHES="memory loops" CROSSINGS=ss_cold_rc_low for a part of them)
BENCHES ?=
CROSSINGS ?=
crossings: all
	SIGNOFF=$(SIGNOFF) $(PYTHON) crossings/run.py $(if $(BENCHES),--benches $(BENCHES)) $(if $(CROSSINGS),--crossings $(CROSSINGS))
	$(PYTHON) crossings/tables.py

# Logic through the stock OpenROAD flow, with its slack at the slow and fast corners
.PHONY: flow
flow:
	flow/run.sh $(BUILD)/flow

# Datasheet plots and characteristics from the last sign-off run, with the droop at four temperatures
RUN ?= $(BUILD)/signoff/channel
datasheet: all
	@test -f $(RUN)/report.json || { echo "$(RUN) holds no sign-off run: run make signoff first"; exit 1; }
	$(SIGNOFF) sim signoff/channel.toml memory --corner tt --at temp=0,27,50,70 --samples 0
	$(PYTHON) doc/datasheet_plots.py --run $(RUN) --droop $(BUILD)/signoff/channel.sim.memory/spec/memory --out doc/datasheet
	$(PYTHON) doc/datasheet_table.py $(RUN) > doc/datasheet_values.rst.new && mv doc/datasheet_values.rst.new doc/datasheet_values.rst

# Every configuration in signoff/, each followed by the wall time of its bench runs
SIGNOFF_FLAGS ?=
signoff: all
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config $(SIGNOFF_FLAGS)"; \
	  $(SIGNOFF) run $$config -j $$(nproc) $(SIGNOFF_FLAGS); status=$$?; \
	  name=$$(basename $$config .toml); \
	  if [ -d $(BUILD)/signoff/$$name/spec ]; then $(PYTHON) benches/wall_times.py $(BUILD)/signoff/$$name; fi; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# The release bars: a row that stays open must carry its three recorded attempts
release: all
	@$(MAKE) --no-print-directory signoff SIGNOFF_FLAGS=--release

check: test release
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
