PDK_ROOT ?= /opt/pdk
# the kit's xschemrc reads PDK, which the environment may set to another kit
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists rtl saves layout setup test clean regulate doubler-check reenable settled-state crossings disable-cases datasheet model

all: netlists rtl saves layout

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	cd build/cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells" \
	  -l $*.log -o . $(CURDIR)/$< >/dev/null
	@test -s $@
	@! grep -i -E "error|warning" build/cells/$*.log

rtl: build/ullboost_ctrl

build/ullboost_ctrl: rtl/ullboost_ctrl.sv rtl/ullboost_ctrl_cosim.sv
	@mkdir -p build
	iverilog -g2012 -s ullboost_ctrl_cosim -o $@ $^

# drawn cells, each from its own magic script; the script deletes its old output first
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := driver doubler
layout: $(LAYOUTS:%=build/layout/%.mag)

build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s build/layout/$*.gds && test -s $@

# pictures of the drawn cells, through the python that carries the klayout module
.PHONY: layout-plots
layout-plots: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE names no python with klayout"; exit 1; }
	for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

# controller bench in icarus, and the controller from rtl to a routed layout
.PHONY: logic flow
logic:
	sh benches/logic/run.sh

flow:
	sh flow/run.sh

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# datasheet tables, README results and plots from the last signoff run; --without-model only while the model rows are open
DATASHEET_RUN ?= build/signoff/ullboost
DATASHEET_OPTIONS ?=
datasheet: setup
	$(PYTHON) tools/datasheet.py $(DATASHEET_RUN) $(DATASHEET_OPTIONS)

# benches that judge every transistor store only its terminal nodes
SAVED := doubler stress reenable reenable_noload reenable_short reenable_short_noload phase_gen
saves: $(SAVED:%=build/saves/%.spice)

build/saves/%.spice: benches/%.sp benches/netlist.py $(NETLISTS) $(wildcard spice/*.spice) benches/ullboost_tb.spice
	@mkdir -p build/saves
	$(PYTHON) benches/netlist.py $< > $@

# the whole circuit at tt, then the design review's doubler checks at every corner
regulate: setup all
	signoff sim signoff/ullboost.toml regulation --corner tt --samples 0

# initial conditions of the regulation bench: a settled run at each corner, read after 4 us
settled-state: all
	@mkdir -p build/state
	for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/ullboost.toml regulation_state --corner $$corner --samples 0 -j 1 \
	    --out build/signoff/state_$$corner && \
	  $(PYTHON) benches/settled_state.py \
	    build/signoff/state_$$corner/spec/regulation_state/$$corner/regulation_state.raw > build/state/$$corner.spice && \
	  cp build/state/$$corner.spice benches/state/$$corner.spice || exit 1; done

# the accuracy model's Monte Carlo and trim, one corner at a time
model: setup all
	for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/ullboost.toml model --corner $$corner -j 1 --out build/signoff/model_$$corner || exit 1; done

doubler-check: all
	for corner in tt slow_cold fast_hot; do signoff sim signoff/ullboost.toml doubler --corner $$corner --schematic; done

# a re-enable after 30 us off at 3.6 V, too long for CI, judged against the stress row's 3.8 V
reenable: all
	for corner in tt slow_cold fast_hot; do \
	  signoff sim signoff/ullboost.toml reenable --corner $$corner --out build/signoff/reenable_$$corner; done

# the four disable cases at the three corners, three runs at once
DISABLE_CASES := reenable_short reenable_short_noload reenable reenable_noload

disable-cases: all
	for case in $(DISABLE_CASES); do for corner in tt slow_cold fast_hot; do echo $$case $$corner; done; done | \
	  xargs -P 3 -L 1 sh -c 'signoff sim signoff/ullboost.toml $$0 --corner $$1 -j 1 \
	    --out build/signoff/$${0}_$$1 > build/signoff/$${0}_$$1.log 2>&1 \
	    || { echo "$$0 at $$1 failed, see build/signoff/$${0}_$$1.log"; exit 1; }'

# every block bench at the crossings of process, passives, supply and temperature, three runs at once
CROSSING_BENCHES := doubler rail phase_gen delay_cell comparator divider level_up level_static \
  comparator_stress level_up_stress
CROSSINGS := slow_cold fast_hot_3v0 fast_hot_wcs slow_cold_bcs
CROSSING_slow_cold := signoff/ullboost.toml --corner slow_cold
CROSSING_fast_hot_3v0 := signoff/ullboost.toml --corner fast_hot --at vdd=3.0
CROSSING_fast_hot_wcs := benches/crossings.toml --corner fast_hot_wcs
CROSSING_slow_cold_bcs := benches/crossings.toml --corner slow_cold_bcs
CROSSING_JOBS ?= 3

# the stress benches hold the stress row's 3.6 V at every corner, so signoff refuses them a vdd of 3.0
CROSSING_SKIP_fast_hot_3v0 := comparator_stress level_up_stress

crossings: all
	@mkdir -p build/crossings
	printf '%s\n' $(foreach crossing,$(CROSSINGS),$(foreach bench,$(filter-out $(CROSSING_SKIP_$(crossing)),$(CROSSING_BENCHES)),\
	  "$(crossing) $(bench) $(CROSSING_$(crossing))")) | \
	  xargs -P $(CROSSING_JOBS) -L 1 sh -c 'crossing=$$0 bench=$$1; shift; \
	    signoff sim "$$@" $$bench --samples 0 -j 1 --out build/signoff/crossing_$${crossing}_$$bench \
	      > build/crossings/$${crossing}_$$bench.log 2>&1 \
	    || { echo "$$bench at $$crossing failed, see build/crossings/$${crossing}_$$bench.log"; exit 1; }'
