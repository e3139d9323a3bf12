# ==============================================================================
# Makefile              ALDRA build, tests and sign-off
# ==============================================================================

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS := vco_core varactor cap_bank tank_buf tspc_div2 pfd charge_pump \
         loop_filter bias amp_det tia out_buffer

NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists unit test signoff clean

all: netlists

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D)
	xschem -q -x -n -s --rcfile $(XSCHEMRC) --tcl "set top_is_subckt 1" \
	  -o $(@D) --netlist_filename $(@F) $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

unit:
	PYTHONPATH=python $(PYTHON) -m unittest discover -s tests -p 'test_*.py' -t .

# Every configuration runs whole, and the open items are printed after.
signoff: all
	@status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: all unit signoff

clean:
	rm -rf build
