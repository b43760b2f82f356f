PYTHON ?= python3
XSCHEM ?= xschem
MAGIC ?= magic
BUILD := build

NETLISTS := $(BUILD)/netlist/dual_osc.spice $(addprefix $(BUILD)/netlist/,tb_state.spice tb_pair.spice tb_tank.spice \
	tb_dac.spice)
SCHEMATICS := $(wildcard xschem/*.sch xschem/*.sym)
GDS := $(BUILD)/gds/dual_osc.gds
LAYOUT_SOURCES := $(filter-out layout/check_guard_ring.py,$(wildcard layout/*.py layout/primitives/*.py))

.PHONY: all check netlists gds lef trim verdict verdict-check layout-check signoff test dac-check sizes time-step \
	state-cost saturation margin-study swing-study tail-sweep tone-code crossings hold-study schematic-check \
	wiring-check views views-tables views-reference views-check clean

all: netlists gds lef signoff

check: schematic-check netlists gds layout-check wiring-check lef views-check test dac-check signoff

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem folder.
# Every netlist depends on every schematic and symbol, since xschem writes the subcircuits of the whole hierarchy.
$(BUILD)/netlist/%.spice: xschem/%.sch $(SCHEMATICS) xschem/xschemrc
	@mkdir -p $(@D) "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(@D) -N $(@F) $<
	@test -s $@

# Testbenches are netlisted as top level decks.
$(BUILD)/netlist/tb_%.spice: xschem/tb_%.sch $(SCHEMATICS) xschem/xschemrc
	@mkdir -p $(@D) "$(HOME)/.xschem"
	$(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

# LAYOUT
gds: $(GDS)

$(GDS): $(LAYOUT_SOURCES) sizes/dual_osc.toml
	@mkdir -p $(@D)
	$(PYTHON) layout/dual_osc.py $@

# Guard rings, their ties and the gate centroids of both core pairs.
layout-check: $(GDS)
	$(PYTHON) layout/check_guard_ring.py $(GDS)

# TA AND TB WIRING
wiring-check: netlists gds
	signoff extract --out $(BUILD)/extract signoff/dual_osc.toml
	$(PYTHON) -m zarso.wiring $(BUILD)/extracted/dual_osc.spice

# LEF
LEF := $(BUILD)/lef/dual_osc.lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

lef: $(LEF)

# Magic exits 0 after an error in its script, so the script writes the LEF last and only after checking its pins.
# A run that stops early leaves no LEF, which fails here.
$(LEF): $(GDS) $(BUILD)/netlist/dual_osc.spice layout/write_lef.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@test -r "$(MAGICRC)" || { echo "make lef: no Magic setup at $(MAGICRC), set PDK_ROOT" >&2; exit 1; }
	GDS=$(GDS) NETLIST=$(BUILD)/netlist/dual_osc.spice LEF=$@ timeout 300 $(MAGIC) -dnull -noconsole \
		-rcfile $(MAGICRC) layout/write_lef.tcl </dev/null >$(@D)/magic.log
	@test -s $@ || { echo "make lef: Magic wrote no $@, see $(@D)/magic.log" >&2; exit 1; }

# VERILOG-A MODEL
OSDI := $(BUILD)/osdi/dual_osc.osdi

views: $(OSDI)

$(OSDI): models/dual_osc.va models/dual_osc_tables.va
	$(PYTHON) -m zarso views compile

# The tables are measured on the schematic at tt, outside CI, about 2 minutes.
views-tables: netlists
	$(PYTHON) -m zarso views tables

# Both configurations with the block and with the model, one run at a time so that each is timed alone,
# outside CI, about 5 minutes.
views-reference: netlists views
	$(PYTHON) -m zarso views reference

views-check: netlists views
	$(PYTHON) -m zarso views check

# TRIM
# Trim runs outside CI, since its runs would take CI past 60 minutes on 2 cores.
trim: netlists gds
	signoff extract --out $(BUILD)/extract signoff/dual_osc.toml
	$(PYTHON) -m zarso trim

# NOT BUILT YET
verdict verdict-check:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

# The bank schematic and symbol are generated from the sizes file and committed.
schematic-check:
	$(PYTHON) -m zarso.schematic --check

# TAIL DAC AND SIZING
dac-check: netlists
	$(PYTHON) -m zarso.dac

# Sizing runs outside CI, about 5 minutes on 8 cores.
sizes: netlists
	$(PYTHON) -m zarso sizing

# STUDIES
time-step: netlists gds
	signoff extract --out $(BUILD)/extract signoff/dual_osc.toml
	$(PYTHON) -m zarso.timestep

# One state1 and one state2 run at once on the extracted block at tt, timed by their own CPU time.
state-cost: netlists gds
	signoff extract --out $(BUILD)/extract signoff/dual_osc.toml
	$(PYTHON) -m zarso.timestep --cost

# The DAC's output units against their saturation voltage at 3.0 V and full swing, every die, 20 runs two at a
# time, about 15 minutes.
saturation: netlists gds
	signoff extract --out $(BUILD)/extract signoff/dual_osc.toml
	$(PYTHON) -m zarso.saturation

margin-study: netlists gds
	signoff extract --out $(BUILD)/extract signoff/dual_osc.toml
	$(PYTHON) -m zarso.growth compare

swing-study: netlists
	$(PYTHON) -m zarso.swing_study

tail-sweep: netlists gds
	$(PYTHON) -m zarso.tail_sweep

# Tones against bank codes on the extracted block at tt, outside CI, about 10 minutes on 2 cores.
tone-code: netlists gds
	$(PYTHON) -m zarso.tone_code

# CROSSINGS
# The state and margin benches at the six corners of signoff/crossings.toml, 18 signoff sim runs JOBS at a time,
# about 12 minutes at 2. Each run extracts the layout again and must simulate the same netlist as build/extracted.
JOBS ?= 2

crossings: netlists gds
	signoff extract --out $(BUILD)/extract signoff/dual_osc.toml
	$(PYTHON) -m zarso.crossings --jobs $(JOBS)

# State 2 at the ff die, 85 C and 3.0 V, with one element changed at a time, then the mend attempts by AC runs.
hold-study: netlists gds
	signoff extract --out $(BUILD)/extract signoff/dual_osc.toml
	$(PYTHON) -m zarso.hold_study --jobs $(JOBS)
	$(PYTHON) -m zarso.hold_study --attempts --jobs $(JOBS)

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: netlists gds lef
	signoff run signoff/dual_osc.toml

clean:
	rm -rf $(BUILD)
