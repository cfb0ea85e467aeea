# nukta-sense build

export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SPICE := build/spice
BLOCKS := bias_gen bitline_clamp column_mirror current_comparator supply_decap read_path

.PHONY: all netlists clean read thresholds test

all: netlists

netlists: $(BLOCKS:%=$(SPICE)/%.spice)

# Netlist one schematic as a subcircuit
# IHP's xschemrc reads PDK, and xschem exits with no netlist unless ~/.xschem exists.
$(SPICE)/%.spice: schematics/%.sch $(wildcard schematics/*.sym)
	@mkdir -p $(SPICE) $(HOME)/.xschem
	@echo "netlist $*"
	@PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/schematics' \
	  -o $(CURDIR)/$(SPICE) -N $*.spice $(CURDIR)/$< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Netlist the comparator and add its capacitor parameter
# xschem leaves instance parameters off a top-level .subckt line, so the default is copied from the symbol template.
$(SPICE)/current_comparator.spice: schematics/current_comparator.sch $(wildcard schematics/*.sym)
	@mkdir -p $(SPICE) $(HOME)/.xschem
	@echo "netlist current_comparator"
	@PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/schematics' \
	  -o $(CURDIR)/$(SPICE) -N current_comparator.spice $(CURDIR)/$< >/dev/null
	@default=$$(sed -n 's/^template=.*\(cap_width=[^ "]*\).*/\1/p' schematics/current_comparator.sym); \
	  test -n "$$default" || { echo "current_comparator.sym has no cap_width default"; rm -f $@; exit 1; }; \
	  sed -i "s/^\(\.subckt current_comparator .*[^ ]\) *$$/\1 $$default/" $@
	@grep -q '^\.subckt current_comparator .* cap_width=' $@ || { echo "netlist of current_comparator has no cap_width"; rm -f $@; exit 1; }

clean:
	rm -rf build

# Ripple waveforms of the ripple bench
# The output is committed beside its generator, and a test checks that it is current.
.PHONY: ripple_waveforms
all: ripple_waveforms
ripple_waveforms: benches/ripple_pwl.inc
benches/ripple_pwl.inc: scripts/ripple_pwl.py benches/read_plan.inc benches/fixture.inc
	@python3 scripts/ripple_pwl.py -o $@

# Read bench at tt, with each read's code and access time
READ_RUN := build/signoff/nukta_sense.sim.read/spec/read/tt
read: all
	signoff sim signoff/nukta_sense.toml read --corner tt
	@python3 benches/read_measure.py $(READ_RUN) | grep -v '_ab[123]_mv'

# Offset at the 7.5 and 15 uA thresholds, 30 fixed-seed samples each at tt
thresholds: all
	signoff sim signoff/nukta_sense.toml offset_7u5 --corner tt
	signoff sim signoff/nukta_sense.toml offset_15u --corner tt

# Tests and sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "signoff/pending:"; cat signoff/pending; exit $$status

# Read sequencer, synthesised to kit cells
RTL := build/rtl
CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQUENCER_PORTS := VDD VSS CLK RST_N SE T1 T2 T3 DONE1 DONE2 DONE3 WLEN PRECHARGE HOLD LATCH D0 D1 VALID

.PHONY: sequencer
all: sequencer
sequencer: $(SPICE)/read_sequencer.spice

# yosys-abc keeps its scratch files under TMPDIR, so it is pinned to /tmp.
$(RTL)/read_sequencer.v $(RTL)/read_sequencer.json &: rtl/read_sequencer.sv scripts/synthesize_sequencer.tcl
	@mkdir -p $(RTL)
	@echo "synthesize read_sequencer"
	@TMPDIR=/tmp yosys -q -l $(RTL)/read_sequencer.log -c scripts/synthesize_sequencer.tcl

$(SPICE)/read_sequencer.spice: $(RTL)/read_sequencer.json scripts/netlist_supplies.py
	@mkdir -p $(SPICE)
	@python3 scripts/netlist_supplies.py $< --cells $(CELLS)/spice/sg13g2_stdcell.spice \
	  --top read_sequencer --ports "$(SEQUENCER_PORTS)" -o $@
