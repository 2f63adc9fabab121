# ------------------------------------------------------------------------------
# Makefile: netlists, sequencer, model and tests of the Pocna channel
# ------------------------------------------------------------------------------

LEAVES   := pocna_ota pocna_cmfb pocna_pseudores pocna_caparray pocna_bias pocna_gatebias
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

# ---- Sequencer ---------------------------------------------------------------
.PHONY: rtl
rtl: build/rtl/pocna_wake.vvp

build/rtl/pocna_wake.vvp: rtl/pocna_wake.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# ---- Channel at tt -----------------------------------------------------------
.PHONY: build tt
build: netlist rtl

tt: build
	signoff sim signoff/pocna.toml wake --corner tt --samples 0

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
