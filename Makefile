# ----------------------------------------------------------------------------
# Makefile              Build, test and sign off the Vetleap filter
# ----------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEM  ?= xschem
SIGNOFF ?= signoff
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS    = aaf_ota aaf_bank aaf_intbank aaf_bias
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LVS_CELLS = aaf_ota aaf_bank aaf_intbank
LVS_NETLISTS = $(LVS_CELLS:%=build/netlist/lvs/%.spice)
BENCHES  = ac noise offset power thd tran stab startup sample

.PHONY: all netlists values test typical signoff clean
.DELETE_ON_ERROR:

all: netlists

# ---------------------------------------------------------------- leaf netlists
# xschem returns non-zero on an open pin, and an empty netlist is a failure
# too, so both are checked.
netlists: $(NETLISTS) build/netlist/aaf_int1_lvs.spice

# xschem comments out the top cell's .subckt and .ends lines and leaves
# parameters off them, so a leaf with parameters writes its own pair and the
# commented one is dropped. Otherwise the commented pair is restored.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "error: empty netlist $@"; exit 1; }
	@if grep -qi '^\.subckt $* ' $@; then sed -i '/^\*\*\.subckt /d; /^\*\*\.ends/d' $@; \
	 else sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@; fi
	@grep -qi '^\.subckt $* ' $@ || { echo "error: no subcircuit $* in $@"; exit 1; }

# The same leaves without their estimated wire loads, which carry
# lvs_ignore=open, form INT1's LVS reference with the integrator wrapper and
# the bank wrappers that it uses.
build/netlist/lvs/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist/lvs "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' \
	    -o build/netlist/lvs -N $*.spice $<
	@test -s $@ || { echo "error: empty netlist $@"; exit 1; }
	@if grep -qi '^\.subckt $* ' $@; then sed -i '/^\*\*\.subckt /d; /^\*\*\.ends/d' $@; \
	 else sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@; fi
	@grep -qi '^\.subckt $* ' $@ || { echo "error: no subcircuit $* in $@"; exit 1; }
	@! grep -qiE '^c' $@ || { echo "error: an ideal capacitor is left in $@"; exit 1; }

# Each bank serves one size inside INT1, so its unit size is written in as
# a number: LVS compares sizes, and the unit parameter of a bank is not
# resolved by every reader.
build/netlist/aaf_int1_lvs.spice: spice/aaf_int1.spice design/aaf_values.json $(LVS_NETLISTS)
	@mkdir -p build/netlist
	{ echo "* INT1 LVS reference, built by make from spice/aaf_int1.spice and the leaves"; \
	  cat spice/aaf_int1.spice; \
	  $(PYTHON) design/lvs_banks.py build/netlist/lvs/aaf_intbank.spice build/netlist/lvs/aaf_bank.spice; \
	  cat build/netlist/lvs/aaf_ota.spice; } > $@

# ---------------------------------------------------------------- derivation
values:
	$(PYTHON) design/leapfrog.py --check

# ---------------------------------------------------------------- tests
test: values netlists
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- typical benches
# Every bench at tt alone, then one table of all their rows.
typical: netlists values
	@rm -f build/typical.md
	@for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    $(SIGNOFF) sim signoff/aaf.toml $$bench --corner tt --samples 0 || exit 1; \
	    table=build/signoff/aaf.sim.$$bench/spec/table.md; \
	    test -s $$table || { echo "error: no table from bench $$bench"; exit 1; }; \
	    if [ -s build/typical.md ]; then tail -n +3 $$table; else cat $$table; fi >> build/typical.md; \
	done
	@echo; cat build/typical.md

# ---------------------------------------------------------------- sign-off
signoff: netlists values
	$(SIGNOFF) run signoff/aaf.toml

clean:
	rm -rf build spec

# ---------------------------------------------------------------- layout
# INT1 is drawn by a Magic script, which clears build/layout and writes the
# GDS and the .mag file of every cell in it.
MAGIC   ?= magic
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/aaf_int1.gds

build/layout/aaf_int1.gds: layout/aaf_int1.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/aaf_int1.tcl < /dev/null
	@test -s $@ || { echo "error: no layout written to $@"; exit 1; }
