# cromdac build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := bias ota cmfb mdac comp ladder logic tmux tbuf
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist sim pytest test clean

PYDEPS := build/.python-deps

all: netlist

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and CI starts with an empty one
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# post scripts and tests need numpy and pytest
$(PYDEPS):
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	@touch $@

sim: netlist $(PYDEPS)
	signoff sim signoff/cromdac.toml stage --corner tt

pytest: $(PYDEPS)
	$(PYTHON) -m pytest -q tests

test: netlist pytest $(PYDEPS)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
