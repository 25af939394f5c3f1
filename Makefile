# ----------------------------------------------------------------------------
# Makefile              Build, test and sign off the Vetleap filter
# ----------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEM  ?= xschem
SIGNOFF ?= signoff
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

CELLS    = aaf_ota aaf_bank aaf_intbank aaf_bias aaf_rtrim aaf_trimdrv
NETLISTS = $(CELLS:%=build/netlist/%.spice)
LVS_CELLS = aaf_ota aaf_bank aaf_intbank
LVS_NETLISTS = $(LVS_CELLS:%=build/netlist/lvs/%.spice)
BENCHES  = ac noise offset power thd tran stab startup range sample

.PHONY: all netlists values model ctrl-bench test typical crossings signoff clean
.DELETE_ON_ERROR:

all: netlists model ctrl-bench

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

# ---------------------------------------------------------------- model
# The model's tone runner, which the model bench calls at every corner
VERILATOR ?= verilator
MODEL_SOURCES = model/aaf_model.sv model/aaf_tone.sv

model: build/model/aaf_tone

build/model/aaf_tone: $(MODEL_SOURCES)
	@mkdir -p build/model
	$(VERILATOR) --binary --timing -Wall --top-module aaf_tone $(MODEL_SOURCES) \
	    -Mdir build/model/obj -o aaf_tone
	cp build/model/obj/aaf_tone $@

# The committed parameter files, one model bench run per corner without
# mismatch samples, MODEL_JOBS corners at a time. Every block change that
# the model sees (a new layout of INT1 among them) is followed by this
# target. A run whose rows miss still writes its file, so only a missing
# file fails the target. Each corner's rows are in build/sim-model-CORNER.log.
MODEL_CORNERS = tt slow_cold fast_hot slow_cold_rc_fast fast_hot_rc_slow
MODEL_JOBS   ?= 2

.PHONY: model-params
model-params: netlists layout model
	@printf '%s\n' $(MODEL_CORNERS) | xargs -P $(MODEL_JOBS) -I CORNER sh -c '\
	    rm -rf build/sim-model-CORNER; \
	    $(SIGNOFF) sim signoff/aaf.toml model --corner CORNER --samples 0 -j 1 \
	        --out build/sim-model-CORNER > build/sim-model-CORNER.log 2>&1; \
	    cp build/sim-model-CORNER/spec/model/CORNER/aaf_model_params.txt model/params/CORNER.txt \
	        && echo "model/params/CORNER.txt written"'
	@grep -h '^row ' $(MODEL_CORNERS:%=build/sim-model-%.log)

# ---------------------------------------------------------------- ready logic bench
# aaf_ctrl with the model under Verilator, which the ctrl_bench bench runs.
# The RTL carries no timescale, and the bench's delays follow the clock it
# is given, which Verilator would otherwise report.
CTRL_BENCH_SOURCES = rtl/aaf_ctrl.sv model/aaf_model.sv benches/ctrl_bench.sv

ctrl-bench: build/ctrl/ctrl_bench

build/ctrl/ctrl_bench: $(CTRL_BENCH_SOURCES)
	@mkdir -p build/ctrl
	$(VERILATOR) --binary --timing -Wall -Wno-ZERODLY --timescale 1ns/1ps \
	    --top-module ctrl_bench $(CTRL_BENCH_SOURCES) \
	    -Mdir build/ctrl/obj -o ctrl_bench
	cp build/ctrl/obj/ctrl_bench $@

# ---------------------------------------------------------------- spectrum
# The model's output as the converter samples it, with a tone in band and
# one that aliases into the band, in both ranges
PARAMS ?= model/params/tt.txt
SPECTRUM_SOURCES = model/aaf_model.sv model/aaf_spectrum.sv

.PHONY: spectrum
spectrum: build/model/aaf_spectrum
	$(PYTHON) model/spectrum.py --params $(PARAMS)

build/model/aaf_spectrum: $(SPECTRUM_SOURCES)
	@mkdir -p build/model
	$(VERILATOR) --binary --timing -Wall --build-jobs 2 --top-module aaf_spectrum $(SPECTRUM_SOURCES) \
	    -Mdir build/model/obj_spectrum -o aaf_spectrum
	cp build/model/obj_spectrum/aaf_spectrum $@

# ---------------------------------------------------------------- derivation
values:
	$(PYTHON) design/leapfrog.py --check

# ---------------------------------------------------------------- tests
test: values netlists model build/model/aaf_spectrum
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- typical benches
# Every bench at tt alone, then one table of all their rows, keyed by row
# name. A missed row fails the target once every bench has run.
typical: netlists values
	@rm -rf build/typical build/typical.md
	@mkdir -p build/typical
	@failed=0; \
	for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    $(SIGNOFF) sim signoff/aaf.toml $$bench --corner tt --samples 0 > build/typical/$$bench.log 2>&1 || failed=1; \
	    cat build/typical/$$bench.log; \
	    grep -q '^row ' build/typical/$$bench.log || { echo "error: no rows from bench $$bench"; exit 1; }; \
	done; \
	{ echo "| Row | Result at tt |"; echo "|---|---|"; \
	  for bench in $(BENCHES); do \
	      sed -n 's/^row \([^,]*\), \(.*\) at tt\(.*\)$$/| \1 | \2\3 |/p' build/typical/$$bench.log; \
	  done; } > build/typical.md; \
	echo; cat build/typical.md; exit $$failed

# ---------------------------------------------------------------- crossings
# Each block's shortest benches once at the crossings beyond the five corners,
# and the startup bench with ten mismatch seeds at slow_cold, two runs at a
# time, each into its own folder. The table in build/crossings.md records
# every row, met or not, and every printed figure.
CROSSINGS         = fast_cold_low_supply fast_hot_low_supply slow_hot slow_hot_rc_fast fast_cold_rc_slow
CROSSING_BENCHES  = stab startup range ac tran thd noise trim

# CROSSING_JOBS runs go at once, and the mismatch seeds of the start-up case
# share as many.
CROSSING_JOBS ?= 2

crossings: netlists values layout
	@rm -rf build/crossings build/crossings.md
	@mkdir -p build/crossings
	@{ echo "startup slow_cold 10 $(CROSSING_JOBS)"; \
	   for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	       echo "$$bench $$corner 0 1"; done; done; } | \
	 xargs -P $(CROSSING_JOBS) -L 1 sh -c 'run=build/crossings/$$0-$$1; echo "== $$0 at $$1"; \
	     $(SIGNOFF) sim benches/crossings.toml $$0 --corner $$1 --samples $$2 -j $$3 --out $$run \
	         > $$run.log 2>&1; echo $$? > $$run.status'
	$(PYTHON) benches/crossings.py build/crossings --output build/crossings.md; \
	 status=$$?; cat build/crossings.md; exit $$status

# ---------------------------------------------------------------- sign-off
signoff: netlists values model ctrl-bench
	$(SIGNOFF) run signoff/aaf.toml

# ---------------------------------------------------------------- plots
# The datasheet's plots from the sign-off run in build/signoff/aaf and the
# layout in build/layout. PLOT_FLAGS can name another run or allow missing
# inputs, for example PLOT_FLAGS="--run DIR --skip-missing".
PLOT_FLAGS ?=

.PHONY: plots
plots:
	$(PYTHON) doc/plots.py $(PLOT_FLAGS)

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

# ---------------------------------------------------------------- ready logic
# The reset bench of aaf_ctrl under Icarus, and its stock OpenROAD flow into
# build/ctrl_flow with the routed figures
.PHONY: ctrl-reset ctrl-flow
ctrl-reset:
	$(PYTHON) benches/ctrl_reset.py

ctrl-flow:
	$(PYTHON) benches/ctrl_flow.py
