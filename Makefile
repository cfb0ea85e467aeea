# nukta-sense build

export PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SPICE := build/spice
BLOCKS := bias_gen bitline_clamp column_mirror current_comparator integrating_capacitors_15u \
  integrating_capacitors_7u5 integrating_capacitors_3u75 supply_decap read_core read_path

.PHONY: all netlists layout clean read thresholds test

all: netlists layout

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
	signoff sim benches/offset_runs.toml offset_7u5 offset_15u --out build/thresholds

# Offset at 3.75 uA, 30 fixed-seed samples each at ss_cold and sf_hot
.PHONY: offset-corners
offset-corners: all
	signoff sim benches/offset_runs.toml offset --out build/offset_corners

# Offset at 3.75 uA after 9 kOhm, 12 samples at tt with the kit's mismatch on one block at a time
.PHONY: offset-breakdown
BREAKDOWN_RUNS ?= build/breakdown/runs
offset-breakdown: all
	python3 scripts/offset_breakdown.py --runs $(BREAKDOWN_RUNS)

# Signal share of the read at 3.75 uA at every corner, outside CI
.PHONY: signal-share
signal-share: all
	signoff sim benches/signal_runs.toml signal --out build/signal_share

# Each block's bench once at the crossed corners, outside CI
.PHONY: crossed
crossed: all
	signoff sim benches/crossed/crossed_corners.toml comparator mirror loop noise --out build/crossed

# Passive mirror against a buffered gate line at three corners, and with a stiff pre-bias at sf_hot
.PHONY: mirror-drive-study
mirror-drive-study: all
	signoff sim benches/studies/mirror_drive.toml drive --at tail_width=4u,8u,16u --out build/mirror_drive
	signoff sim benches/studies/mirror_drive.toml drive --corner sf_hot --at vmir_resistance=1 --out build/mirror_drive_stiff

# Model bench at tt: block runs, the model in Icarus and a short transistor read
.PHONY: model
model: all
	signoff sim signoff/nukta_sense.toml model --corner tt

# Code error rate of the model over cell spreads at tt, outside CI
.PHONY: error-rate
error-rate: all
	signoff sim benches/model_runs.toml error_rate --corner tt --out build/error_rate

# Sequencer bench and reset test in Icarus
.PHONY: sequencer-bench
sequencer-bench:
	python3 tb/sequencer/run_sequencer.py build/sequencer

# Stock OpenROAD flow on the sequencer
.PHONY: flow
flow:
	python3 flow/run_flow.py build/flow

# Plots of the datasheet, from the runs named in scripts/datasheet_plots.py
.PHONY: plots
plots:
	python3 scripts/datasheet_plots.py --out doc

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

# Core layout, drawn by the Magic script into build/layout
LAYOUT := build/layout
DRAWN := column_mirror current_comparator integrating_capacitors_15u integrating_capacitors_7u5 integrating_capacitors_3u75
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(DRAWN:%=$(LAYOUT)/%.mag)

$(DRAWN:%=$(LAYOUT)/%.mag) &: layout/draw_core.tcl
	@rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	@echo "draw $(DRAWN)"
	@PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) layout/draw_core.tcl </dev/null >$(LAYOUT).log 2>&1 || { tail $(LAYOUT).log; exit 1; }
	@for cell in $(DRAWN); do test -s $(LAYOUT)/$$cell.mag || { echo "layout of $$cell was not drawn"; exit 1; }; done

# Picture of the drawn core for the documents
doc/core_layout.png: layout/plot_core.py $(DRAWN:%=$(LAYOUT)/%.mag)
	python3 layout/plot_core.py $(DRAWN:%=$(LAYOUT)/%.gds) --pdk-root $(PDK_ROOT) -o $@
