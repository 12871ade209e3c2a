# cromdac build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LEAVES := bias ota cmfb mdac comp ladder logic tmux tbuf boot
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES)) build/xschem/core.spice
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout layout-png sim pytest test clean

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

# The core is compared with its layout, so its netlist leaves out the wire-load
# estimates (lvs_ignore) that the leaves carry for schematic simulation. xschem
# looks for the leaves of core.sch's embedded symbols in its working directory.
build/xschem/core.spice: xschem/core.sch xschem/ota.sch xschem/cmfb.sch xschem/mdac.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) core.sch
	@grep -q '^XM' $@ || { echo "no devices under the core in $@"; rm -f $@; exit 1; }
	@grep -q '^\.subckt core ' $@ || { echo "no .subckt core in $@"; rm -f $@; exit 1; }

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

layout-png: build/layout/core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/layout.png

# post scripts and tests need numpy and pytest
$(PYDEPS):
	@mkdir -p $(dir $@)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib
	@touch $@

# One whole-stage transient at tt, 1.2 V and 27 C (with --at, signoff runs that point alone and
# not every row's), then its figures, its time and the source of each cell's netlist. signoff's
# own labels call every figure 'on the schematic', so the sources come from the run's netlists.
SIM_OUT := build/sim
sim: netlist layout $(PYDEPS)
	@rm -rf $(SIM_OUT); mkdir -p $(SIM_OUT); start=$$(date +%s); \
	echo "signoff sim signoff/cromdac.toml stage --corner tt --at vdd=1.2 --at temp=27 --samples 0 (about 5 minutes)"; \
	signoff sim signoff/cromdac.toml stage --corner tt --at vdd=1.2 --at temp=27 --samples 0 --out $(SIM_OUT)/run \
	  > $(SIM_OUT)/sim.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ]; then tail -20 $(SIM_OUT)/sim.log; exit $$status; fi; \
	$(PYTHON) benches/sim_summary.py $(SIM_OUT)/sim.log $(SIM_OUT)/run $$(( $$(date +%s) - start ))

pytest: $(PYDEPS)
	$(PYTHON) -m pytest -q tests

test: netlist layout pytest $(PYDEPS)
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# 30 fixed-seed mismatch samples of testgain at tt, two ngspice runs at a time; the record is
# written even when samples fail, and the target then fails
TESTGAIN_JOBS ?= 2
TESTGAIN_MISMATCH := signoff sim signoff/cromdac.toml testgain --corner tt --samples 30 -j $(TESTGAIN_JOBS) --out build/signoff/testgain-mismatch

.PHONY: testgain-mismatch
testgain-mismatch: netlist $(PYDEPS)
	-$(TESTGAIN_MISMATCH)
	$(PYTHON) benches/testgain.py report build/signoff/testgain-mismatch doc/testgain_mismatch.rst "make testgain-mismatch ($(TESTGAIN_MISMATCH))"

# Each block's shortest bench at the crossings of the supply, temperature and process ranges,
# two ngspice runs at a time. The whole-stage run takes the 1.14 V crossings only, since each
# of its runs takes about 9 minutes. Every bench runs even when one fails, and the target
# then fails.
CROSSINGS_LOW := ss_cold,ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low
CROSSINGS_ALL := $(CROSSINGS_LOW),ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high
CROSSINGS_SIM := signoff sim crossings/cromdac.toml

.PHONY: crossings
crossings: netlist $(PYDEPS)
	signoff validate crossings/cromdac.toml
	@failed=0; \
	$(CROSSINGS_SIM) startup --corner $(CROSSINGS_ALL) --at tramp=10n,100u -j 2 --out build/crossings/startup || failed=1; \
	$(CROSSINGS_SIM) startup_pd --corner $(CROSSINGS_ALL) -j 2 --out build/crossings/startup_pd || failed=1; \
	$(CROSSINGS_SIM) loop --corner $(CROSSINGS_ALL) -j 2 --out build/crossings/loop || failed=1; \
	$(CROSSINGS_SIM) trip --corner $(CROSSINGS_ALL) --samples 0 -j 2 --out build/crossings/trip || failed=1; \
	$(CROSSINGS_SIM) tbuf --corner $(CROSSINGS_ALL) -j 2 --out build/crossings/tbuf || failed=1; \
	$(CROSSINGS_SIM) select --corner $(CROSSINGS_ALL) -j 2 --out build/crossings/select || failed=1; \
	$(CROSSINGS_SIM) stage --corner $(CROSSINGS_LOW) -j 2 --out build/crossings/stage || failed=1; \
	exit $$failed

# The core before layout: its schematics with the estimated wire loads that the LVS netlist
# leaves out, run at the locked corners and the crossing ss_bcs_hot, two ngspice runs at a time
# (outside CI; the datasheet sets these figures beside the extracted ones)
build/xschem/core_prelayout.spice: xschem/core.sch xschem/ota.sch xschem/cmfb.sch xschem/mdac.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) core.sch
	@grep -q '^\.subckt core ' $@ || { echo "no .subckt core in $@"; rm -f $@; exit 1; }

PRELAYOUT_CORNERS := tt,ss_hot,ss_cold,ff_cold,ss_bcs_hot
PRELAYOUT_SIM := signoff sim prelayout/cromdac.toml

.PHONY: prelayout
prelayout: netlist build/xschem/core_prelayout.spice $(PYDEPS)
	signoff validate prelayout/cromdac.toml
	@mkdir -p build/prelayout; failed=0; \
	for bench in settle loop stage; do \
	  $(PRELAYOUT_SIM) $$bench --corner $(PRELAYOUT_CORNERS) -j 2 --out build/prelayout/$$bench \
	    > build/prelayout/$$bench.log 2>&1 || failed=1; cat build/prelayout/$$bench.log; \
	done; \
	$(PRELAYOUT_SIM) noise --corner $(PRELAYOUT_CORNERS) --at temp=105 -j 2 --out build/prelayout/noise \
	  > build/prelayout/noise.log 2>&1 || failed=1; cat build/prelayout/noise.log; \
	$(PRELAYOUT_SIM) stage --corner tt,ss_hot,ff_cold --at vdd=1.2 --at temp=27 -j 2 --out build/prelayout/power \
	  > build/prelayout/power.log 2>&1 || failed=1; cat build/prelayout/power.log; \
	$(PRELAYOUT_SIM) stage --corner ff_cold --at vdd=1.14 --at temp=105 -j 2 --out build/prelayout/ff_hot_low \
	  > build/prelayout/ff_hot_low.log 2>&1 || failed=1; cat build/prelayout/ff_hot_low.log; \
	$(PRELAYOUT_SIM) testgain --corner tt,ss_hot,ff_cold --at vdd=1.2 --at temp=27 -j 2 --out build/prelayout/testgain \
	  > build/prelayout/testgain.log 2>&1 || failed=1; cat build/prelayout/testgain.log; \
	exit $$failed

# Datasheet plots (doc/figures/*.png) and the figures they quote (doc/figures/runs.csv), from
# runs of their own under build/figures/, at most two ngspice runs at a time. A run that misses
# a row still leaves its tables, so doc/figures.py, which fails on any missing table, decides
# the target.
FIGURES_SIM := signoff sim signoff/cromdac.toml
FIGURES_DEPS := build/.figures-deps

$(FIGURES_DEPS): $(PYDEPS)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	@touch $@

.PHONY: figures
figures: netlist layout $(FIGURES_DEPS)
	-$(FIGURES_SIM) settle --corner ss_hot --out build/figures/settle_extracted & \
	$(FIGURES_SIM) settle --corner ss_hot --schematic --out build/figures/settle_schematic; wait
	-$(FIGURES_SIM) loop --corner ff_cold --out build/figures/loop_extracted & \
	$(FIGURES_SIM) loop --corner ff_cold --schematic --out build/figures/loop_schematic; wait
	-$(FIGURES_SIM) trip --corner tt --samples 30 -j 1 --out build/figures/trip_mismatch & \
	$(FIGURES_SIM) testgain --corner tt --samples 0 --out build/figures/testgain; wait
	-$(FIGURES_SIM) adc --corner tt --out build/figures/adc
	-$(MAKE) linearity
	$(PYTHON) doc/figures.py

# An adc run at tt (signoff sim, into build/linearity/adc), then a sine histogram of 2^17 samples
# through the modelled converter with its parameters (about 3 minutes of Icarus), into DNL and
# INL. doc/linearity.rst is written even when a step fails, and the target then fails.
.PHONY: linearity
linearity: netlist $(PYDEPS)
	$(PYTHON) model/linearity.py

# The model's typical parameter file, which the controller's testbench reads: the adc bench's
# decks at tt on the extracted core (outside CI; the file is committed)
MODEL_PARAMS_SIM := signoff sim signoff/cromdac.toml adc --corner tt --out build/model-params

.PHONY: model-params
model-params: netlist layout $(PYDEPS)
	$(MODEL_PARAMS_SIM)
	$(PYTHON) -m model.params publish build/model-params/spec/adc/tt/stage1.txt model/stage_tt.txt "make model-params ($(MODEL_PARAMS_SIM))"

# The nyquist bench at the four locked corners and the crossings, two ngspice runs at a time
# (outside CI, several minutes a run). The crossings' ss_cold is the locked one and is not run
# twice. doc/nyquist.rst is written even when runs fail, and the target then fails.
NYQUIST_JOBS ?= 2
NYQUIST_LOCKED := tt,ss_hot,ss_cold,ff_cold
comma := ,
RUN_SOURCE := commit $(shell git describe --always --dirty 2>/dev/null || echo unknown)
NYQUIST_CROSSINGS := ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_low,ff_wcs_cold_low,ff_wcs_hot_high,ff_wcs_cold_high

.PHONY: nyquist
nyquist: netlist layout $(PYDEPS)
	signoff validate crossings/cromdac.toml
	-signoff sim signoff/cromdac.toml nyquist --corner $(NYQUIST_LOCKED) -j $(NYQUIST_JOBS) --out build/nyquist/locked
	-signoff sim crossings/cromdac.toml nyquist --corner $(NYQUIST_CROSSINGS) -j $(NYQUIST_JOBS) --out build/nyquist/crossings
	$(PYTHON) benches/nyquist.py report doc/nyquist.rst "$(RUN_SOURCE)" \
	  build/nyquist/locked=$(NYQUIST_LOCKED) build/nyquist/crossings=$(NYQUIST_CROSSINGS)

# The stage over fixed-seed mismatch samples at ss_bcs_hot, two ngspice runs at a time (about
# two hours for 30); the record is written even when samples fail, and the target then fails
STAGE_MISMATCH_JOBS ?= 2
STAGE_MISMATCH_SAMPLES ?= 30
STAGE_MISMATCH := signoff sim signoff/cromdac.toml stage --corner ss_bcs_hot --at vdd=1.14 --at temp=105 --samples $(STAGE_MISMATCH_SAMPLES) -j $(STAGE_MISMATCH_JOBS) --out build/signoff/stage-mismatch

.PHONY: stage-mismatch
stage-mismatch: netlist layout $(PYDEPS)
	-$(STAGE_MISMATCH)
	$(PYTHON) benches/residue.py report build/signoff/stage-mismatch doc/stage_mismatch.rst "make stage-mismatch on $(RUN_SOURCE) ($(STAGE_MISMATCH))"

# One wake bench run at tt (about 15 CPU minutes), plotted into doc/wake.png even when its post
# finds no wake-up time (outside CI)
.PHONY: wake-plot
wake-plot: netlist layout $(PYDEPS)
	-signoff sim signoff/cromdac.toml wake --corner tt --out build/wake-plot
	$(PYTHON) doc/wake_plot.py build/wake-plot/spec/wake/tt/wake.dat "wake bench at tt, $(RUN_SOURCE)" doc/wake.png

# The mode benches at the corners and crossings that CI leaves out, two ngspice runs at a time
# (outside CI, about five hours of CPU). The whole-stage benches take the 1.14 V crossings only,
# as in make crossings. doc/modes_record.rst is written even when runs fail, and the target then
# fails.
MODES_JOBS ?= 2
MODES_SIM := signoff sim crossings/cromdac.toml
MODES_CROSSINGS_LOW := ff_hot_low,ss_bcs_hot_low,ss_bcs_cold_low,ff_wcs_hot_low,ff_wcs_cold_low
MODES_CROSSINGS_ALL := $(MODES_CROSSINGS_LOW),ss_bcs_hot_high,ss_bcs_cold_high,ff_wcs_hot_high,ff_wcs_cold_high
MODES_STAGE := ss_cold,ff_cold,$(MODES_CROSSINGS_LOW)
MODES_WAKE := tt,ss_hot,$(MODES_CROSSINGS_ALL)

.PHONY: modes
modes: netlist layout $(PYDEPS)
	signoff validate crossings/cromdac.toml
	-$(MODES_SIM) stage_half --corner $(MODES_STAGE) -j $(MODES_JOBS) --out build/modes/stage_half
	-$(MODES_SIM) settle_half --corner $(MODES_STAGE) -j $(MODES_JOBS) --out build/modes/settle_half
	-$(MODES_SIM) loop_half --corner ss_cold,$(MODES_CROSSINGS_ALL) -j $(MODES_JOBS) --out build/modes/loop_half
	-$(MODES_SIM) noise_half --corner ss_cold,$(MODES_CROSSINGS_ALL) -j $(MODES_JOBS) --out build/modes/noise_half
	-$(MODES_SIM) rate --corner ff_cold --at vdd=1.2 --at temp=27 --out build/modes/rate_ff
	-$(MODES_SIM) rate --corner ss_hot,ss_cold,ff_cold -j $(MODES_JOBS) --out build/modes/rate
	-$(MODES_SIM) pd --corner tt,ss_hot,ff_cold,$(MODES_CROSSINGS_ALL) -j $(MODES_JOBS) --out build/modes/pd
	-$(MODES_SIM) wake --corner $(MODES_WAKE) -j $(MODES_JOBS) --out build/modes/wake
	$(PYTHON) benches/modes.py doc/modes_record.rst "make modes on $(RUN_SOURCE)" \
	  stage_half:build/modes/stage_half:$(MODES_STAGE) \
	  settle_half:build/modes/settle_half:$(MODES_STAGE) \
	  loop_half:build/modes/loop_half:ss_cold,$(MODES_CROSSINGS_ALL) \
	  noise_half:build/modes/noise_half:ss_cold,$(MODES_CROSSINGS_ALL) \
	  "rate:build/modes/rate_ff:ff_cold_temp_27_vdd_1.2:ff at 1.2 V and 27 C" \
	  "rate:build/modes/rate:ss_hot,ss_cold,ff_cold:printed, the corner's own supply and temperature" \
	  "pd:build/modes/pd:tt,ss_hot,ff_cold,$(MODES_CROSSINGS_ALL):printed, the corner's own supply and temperature" \
	  wake:build/modes/wake:$(MODES_WAKE)

# The whole stage at tt with the non-overlap gap of every phase pair cut from 0.6 ns towards
# zero (outside CI, about 6 minutes a run). doc/phase_gap.rst is written even when runs fail.
PHASE_GAPS := 0.4n,0.2n,0.1n,0n

.PHONY: phase-gap
phase-gap: netlist layout $(PYDEPS)
	signoff validate crossings/cromdac.toml
	-$(MODES_SIM) stage_gap --corner tt --at tgap=$(PHASE_GAPS) -j $(MODES_JOBS) --out build/phase-gap
	$(PYTHON) benches/modes.py --title "Non-overlap gap" --judge-as stage \
	  --about "The stage bench at tt with the gap between the phases cut below its 0.6 ns (stage_gap, --at tgap)." \
	  doc/phase_gap.rst "make phase-gap on $(RUN_SOURCE)" \
	  $(foreach gap,$(subst $(comma), ,$(PHASE_GAPS)),"stage_gap:build/phase-gap:tt_tgap_$(gap):gap $(gap)s, judged as the stage bench")

# The test pins with tm_en low at the typical corner and every crossing (outside CI, seconds a
# run). doc/integration_record.rst is written even when runs fail.
.PHONY: integration
integration: netlist $(PYDEPS)
	signoff validate crossings/cromdac.toml
	-$(MODES_SIM) tpins --corner tt,$(CROSSINGS_ALL) -j $(MODES_JOBS) --out build/integration
	$(PYTHON) benches/modes.py --title "Test pins with the test path off" \
	  --about "The tpins bench: the current into tp and tn forced between the rails with tm_en low." \
	  doc/integration_record.rst "make integration on $(RUN_SOURCE)" \
	  "tpins:build/integration:tt,$(CROSSINGS_ALL):printed, no row"
