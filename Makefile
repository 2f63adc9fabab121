# ------------------------------------------------------------------------------
# Makefile: netlists, sequencer, model and tests of the Pocna channel
# ------------------------------------------------------------------------------

LEAVES   := pocna_ota pocna_cmfb pocna_pseudores pocna_caparray pocna_bias pocna_gatebias pocna_fsgate
XSCHEMRC := xschem/xschemrc
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist
all: build tt

# ---- Leaf netlists -----------------------------------------------------------
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  --tcl 'set top_is_subckt 1' -o build/xschem $<
	@test -s $@

# ---- Core layout -------------------------------------------------------------
# Each drawn block is one Magic script, run from the project root, writing its
# .mag and .gds into build/layout. The core script places the blocks' cells.
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS  := pocna_ota pocna_cmfb pocna_caparray pocna_pseudores
CORE_SCHEMATIC := build/spice/pocna_core.spice

.PHONY: layout
layout: build/layout/pocna_core.gds $(CORE_SCHEMATIC)

# Magic exits 0 on a Tcl error, so the old GDS is removed first and a failed
# script leaves no file for the test below.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

build/layout/pocna_core.gds: $(BLOCKS:%=build/layout/%.gds)

# The OTA and CMFB draw their units through the shared device procedures
build/layout/pocna_ota.gds build/layout/pocna_cmfb.gds: layout/devices.tcl

# The core's schematic with its leaves, for LVS of the drawn core
$(CORE_SCHEMATIC): spice/pocna_core.spice $(BLOCKS:%=build/xschem/%.spice)
	@mkdir -p build/spice
	cat $(BLOCKS:%=build/xschem/%.spice) spice/pocna_core.spice > $@

# ---- Layout picture ----------------------------------------------------------
PYTHON_EXE ?= python3

# The datasheet's curves come from the spec folder of the last signoff run of
# signoff/pocna.toml and from make record. matplotlib is the package's doc
# dependency (pip install -e ".[doc]").
PLOT_RUNS   ?= build/signoff/pocna/spec
RECORD_RUN  ?= build/signoff/record/spec/record/tt
MODEL_RUN   ?= $(PLOT_RUNS)/model/tt

.PHONY: plots curves
plots: doc/layout.png doc/sequencer.png curves

curves:
	python3 doc/plots.py $(PLOT_RUNS) $(RECORD_RUN) doc $(MODEL_RUN)

doc/layout.png: doc/render_layout.py build/layout/pocna_core.gds
	$(PYTHON_EXE) doc/render_layout.py build/layout/pocna_core.gds $@

# ---- Sequencer ---------------------------------------------------------------
.PHONY: rtl
rtl: build/rtl/pocna_wake.vvp

build/rtl/pocna_wake.vvp: rtl/pocna_wake.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The stock OpenROAD flow on sky130hd, from an empty build/flow each time
FLOW_GDS := build/flow/results/sky130hd/pocna_wake/base/6_final.gds

.PHONY: flow
flow:
	python3 flow/run.py

$(FLOW_GDS): rtl/pocna_wake.sv flow/config.mk flow/constraint.sdc flow/run.py
	python3 flow/run.py

doc/sequencer.png: doc/render_layout.py $(FLOW_GDS)
	$(PYTHON_EXE) doc/render_layout.py $(FLOW_GDS) $@ 300

# ---- Model ---------------------------------------------------------------------
# The model bench compiles its own copy into each run folder; this one is for
# decks run by hand.
.PHONY: model
model: build/model/pocna_channel.osdi

build/model/pocna_channel.osdi: model/pocna_channel.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---- Channel at tt -----------------------------------------------------------
.PHONY: build tt
build: netlist rtl layout model

tt: build
	signoff sim signoff/pocna.toml wake --corner tt --samples 0

# ---- Recorded runs outside CI ------------------------------------------------
# Each record names the commit it ran on, marked when the tree had changes
COMMIT = $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/runs' || echo ' with uncommitted changes')

# R7 of the design review: the wake bench with the sine started at release
# (a zero crossing at release, not at the fast-settle edge). The baseline row
# is expected to miss here; the record keeps the figures whatever they are.
.PHONY: wake-release replica crossings blocks
wake-release: build
	@mkdir -p doc/runs build/signoff
	{ echo "# make wake-release: signoff sim signoff/pocna.toml wake --corner tt --samples 0 --at sine_phase=-37.8"; \
	  echo "# run on $$(date -u +%Y-%m-%d) at commit $(COMMIT), extracted core, schematic bias blocks"; \
	  signoff sim signoff/pocna.toml wake --corner tt --samples 0 --at sine_phase=-37.8 2>&1; \
	  echo "# exit status $$?"; } > doc/runs/wake-release.txt
	@cat doc/runs/wake-release.txt

# R11: the replica against the pseudo-resistor it biases, at the three
# corners. No row uses the bench, so signoff run leaves it out.
replica: build
	@mkdir -p doc/runs build/signoff
	{ echo "# make replica: benches/replica.sp through signoff sim at tt, ss_cold and ff_hot"; \
	  echo "# run on $$(date -u +%Y-%m-%d) at commit $(COMMIT), schematic"; \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/pocna.toml replica --corner $$corner --samples 0 2>&1; \
	    echo "# $$corner: exit status $$?"; \
	  done; } > doc/runs/replica.txt
	@cat doc/runs/replica.txt

# Each run's figures come from its post's log, because signoff sim shortens
# a long list of figures.
RECORD_FIGURES = for log in $$(find $(1) -name post.log | sort); do \
	  echo "[$$(basename $$(dirname $$log))]"; grep -E '^[a-z_0-9]+ = ' $$log; done

# VCM - VPR after release from sleeps of 10 ms and 1 s and from power-up, at
# the three corners. No row uses the bench, so signoff run leaves it out.
.PHONY: settling noise-temperature
settling: build
	@mkdir -p doc/runs build/signoff
	{ echo "# make settling: benches/settling.sp through signoff sim at tt, ss_cold and ff_hot"; \
	  echo "# run on $$(date -u +%Y-%m-%d) at commit $(COMMIT), extracted core, schematic bias blocks"; \
	  for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/pocna.toml settling --corner $$corner --samples 0 \
	      --out build/signoff/settling/$$corner > build/signoff/settling-$$corner.log 2>&1; \
	    status=$$?; $(call RECORD_FIGURES,build/signoff/settling/$$corner); \
	    echo "# $$corner: exit status $$status"; \
	  done; } > doc/runs/settling.txt
	@cat doc/runs/settling.txt

# VCM - VPR after 25 cycles of 2 ms asleep (design review H1), for awake
# times at tt that bracket the least one within 5 mV, and for that awake time
# at ss_cold and ff_hot. DUTY_JOBS runs go at once, two unless set; each run
# takes tens of minutes and about 0.7 GB. A failed run fails the target
# once the record is written.
DUTY_RUNS := tt:2 tt:5 tt:8 tt:9 tt:10 ss_cold:9 ff_hot:9
DUTY_DIR  := build/signoff/duty-cycle
DUTY_JOBS ?= 2

.PHONY: duty-cycle
duty-cycle: build
	@rm -rf $(DUTY_DIR); mkdir -p doc/runs $(DUTY_DIR)
	@echo $(DUTY_RUNS) | tr ' ' '\n' | OMP_NUM_THREADS=1 xargs -P $(DUTY_JOBS) -I RUN sh -c ' \
	  name=$$(echo $$1 | tr : -); \
	  signoff sim signoff/pocna.toml duty --corner $${1%%:*} --samples 0 --at awake_ms=$${1#*:} \
	    --out $(DUTY_DIR)/$$name > $(DUTY_DIR)/$$name.log 2>&1; \
	  echo $$? > $(DUTY_DIR)/$$name.status' sh RUN
	{ echo "# make duty-cycle: benches/duty.sp through signoff sim, 25 cycles of 2 ms asleep, CORNER:AWAKE_MS for each of $(DUTY_RUNS)"; \
	  echo "# run on $$(date -u +%Y-%m-%d) at commit $(COMMIT), extracted core, schematic bias blocks, sequencer in Icarus through d_cosim"; \
	  for run in $(DUTY_RUNS); do name=$$(echo $$run | tr : -); \
	    $(call RECORD_FIGURES,$(DUTY_DIR)/$$name); \
	    echo "# $$name: exit status $$(cat $(DUTY_DIR)/$$name.status 2>/dev/null || echo missing)"; \
	  done; } > doc/runs/duty-cycle.txt
	@cat doc/runs/duty-cycle.txt
	@! grep -Eq '^# .*exit status ([1-9]|missing)' doc/runs/duty-cycle.txt

# The noise estimate at tt process and 1.8 V against temperature
NOISE_TEMPERATURES := 27 37 50 70
noise-temperature: build
	@mkdir -p doc/runs build/signoff
	{ echo "# make noise-temperature: signoff sim signoff/pocna.toml trim --corner tt --samples 0 --at temp=T"; \
	  echo "# run on $$(date -u +%Y-%m-%d) at commit $(COMMIT), extracted core, schematic bias blocks"; \
	  for temp in $(NOISE_TEMPERATURES); do \
	    signoff sim signoff/pocna.toml trim --corner tt --samples 0 --at temp=$$temp \
	      --out build/signoff/noise-temperature/$$temp > build/signoff/noise-temperature-$$temp.log 2>&1; \
	    status=$$?; grep '^row noise' build/signoff/noise-temperature-$$temp.log; \
	    $(call RECORD_FIGURES,build/signoff/noise-temperature/$$temp) | \
	      grep -E '^\[|^(fhp_hz|trim_code|noise_[a-z_]*uvrms|x_junction_conductance_fs) = '; \
	    echo "# $$temp C: exit status $$status"; \
	  done; } > doc/runs/noise-temperature.txt
	@cat doc/runs/noise-temperature.txt

# The 10 s neural record through the model with a 50 mV electrode step at 5 s,
# and the 20 ms after the same step on the model and the transistors (design
# review R10). No row uses the bench, so signoff run leaves it out.
.PHONY: record
record: build
	@mkdir -p doc/runs build/signoff
	{ echo "# make record: benches/record_bench.py through signoff sim at tt"; \
	  echo "# run on $$(date -u +%Y-%m-%d) at commit $(COMMIT), model from block runs; transistors with the extracted core and schematic bias blocks"; \
	  signoff sim signoff/pocna.toml record --corner tt --samples 0 --out build/signoff/record \
	    > build/signoff/record.log 2>&1; \
	  status=$$?; grep -E '^[a-z_0-9]+ = ' build/signoff/record/spec/record/tt/command.log; \
	  echo "# exit status $$status"; } > doc/runs/record.txt
	@cat doc/runs/record.txt

# The shortest channel benches and the trim bench's noise at the crossings of
# the specification's ranges, which signoff/crossings/crossings.toml adds as
# corners. CI runs only signoff/*.toml, so these corners never enter a
# sign-off run, though pocna.toml holds the noise at ff, 1.62 V. Each crossing
# runs alone, so that every row's verdict is printed for it. A miss or a
# failed run fails the target once the record is written.
CROSSINGS := ss_high_cold ff_low_hot ss_cold_rc_low ff_hot_rc_high
crossings: build
	@mkdir -p doc/runs build/signoff
	{ echo "# make crossings: signoff sim signoff/crossings/crossings.toml ac supply loop startup trim --corner CROSSING --samples 0 -j 2 --out build/signoff/crossings/CROSSING, for each of $(CROSSINGS)"; \
	  echo "# run on $$(date -u +%Y-%m-%d) at commit $(COMMIT)"; \
	  echo "# pocna_core is the extracted drawn core, pocna_bias and pocna_gatebias are schematic, and the loop bench builds the loop from the core's leaf schematics"; \
	  for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings/crossings.toml ac supply loop startup trim --corner $$corner \
	      --samples 0 -j 2 --out build/signoff/crossings/$$corner 2>&1; \
	    echo "# $$corner: exit status $$?, $$(head -1 build/signoff/crossings/$$corner/spec/ac/$$corner/run.sp | sed 's/^\* //')"; \
	  done; } > doc/runs/crossings.txt
	@cat doc/runs/crossings.txt
	@! grep -q '^# .*exit status [1-9]' doc/runs/crossings.txt

# Block benches used while designing, at tt, each in its own folder
BLOCK_BENCHES := $(wildcard benches/blocks/*.sp)
blocks: build
	@status=0; for deck in $(BLOCK_BENCHES); do \
	  name=$$(basename $$deck .sp); mkdir -p build/blocks/$$name; \
	  cp $$deck build/blocks/$$name/; \
	  ( cd benches/blocks && OMP_NUM_THREADS=1 ngspice -b $$name.sp -o ../../build/blocks/$$name/run.log ) \
	    || status=1; \
	  if grep -Eiq '(^|[^_[:alnum:]])error([^_[:alnum:]]|$$)' build/blocks/$$name/run.log; then status=1; fi; \
	  echo "$$name: build/blocks/$$name/run.log"; \
	done; exit $$status

# ---- Tests and sign-off ------------------------------------------------------
# Every configuration in signoff/ runs whole. OPEN (all failures pending) exits
# 0, FAIL and ERROR do not.
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: test pytest signoff
test: build pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: build
	@echo "---- signoff/pending"
	@cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status
