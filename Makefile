# greenrail-clampsizer

DOMAIN ?= lv
BLOCK ?= clamp_$(DOMAIN)
BUILD := build/$(BLOCK)
TCLSH ?= tclsh
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BENCH_DECKS := $(patsubst benches/%.sp,$(BUILD)/benches/%.sp,$(wildcard benches/*.sp))
SIZER_SOURCES := bin/clampsizer $(wildcard lib/greenrail/*.tcl) $(wildcard data/*.tcl)

.PHONY: all sizes schematic netlist layout model bench-parameters bench-decks model-compare unit test views tables mc crossings check check-ring check-straps proof datasheet clean
.DELETE_ON_ERROR:

all: sizes schematic netlist layout model bench-parameters bench-decks

sizes: $(BUILD)/sizes.tcl
schematic: $(BUILD)/$(BLOCK).sch
netlist: $(BUILD)/$(BLOCK).spice
layout: $(BUILD)/$(BLOCK).gds
model: $(BUILD)/$(BLOCK).osdi $(BUILD)/$(BLOCK)_parameters.spice
bench-parameters: $(BUILD)/bench_parameters.spice
bench-decks: $(BENCH_DECKS)

$(BUILD)/sizes.tcl $(BUILD)/predict.tcl &: domains/$(DOMAIN).tcl $(SIZER_SOURCES)
	$(TCLSH) bin/clampsizer domains/$(DOMAIN).tcl $(BUILD)

# The committed schematic is refreshed by `make views`, never by the build, so that
# signoff's rebuilt check compares a fresh build with what was committed
$(BUILD)/$(BLOCK).sch $(BUILD)/$(BLOCK).spice &: $(BUILD)/sizes.tcl xschem/clamp_template.sch xschem/write_schematic.tcl lib/greenrail/schematic.tcl
	$(TCLSH) xschem/write_schematic.tcl $(BUILD)/sizes.tcl $(BUILD)/$(BLOCK).sch $(BUILD)/$(BLOCK).spice

$(BUILD)/$(BLOCK).gds $(BUILD)/$(BLOCK).lef &: $(BUILD)/sizes.tcl $(wildcard layout/*.tcl)
	SIZES=$(BUILD)/sizes.tcl OUT=$(BUILD) LEF=$(BUILD)/$(BLOCK).lef \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/clamp.tcl </dev/null

# The domain's figures that the bench decks read: signoff, the crossings
# study, the model comparison and the datasheet runs include this file
$(BUILD)/bench_parameters.spice: domains/$(DOMAIN).tcl benches/write_parameters.tcl lib/greenrail/domain.tcl
	$(TCLSH) benches/write_parameters.tcl domains/$(DOMAIN).tcl $(BUILD)/bench_parameters.spice

# The decks of benches/ with the block's cell in place of clamp_lv, since a
# deck names the cell it measures; signoff/clamp_1v8.toml runs these
$(BUILD)/benches/%.sp: benches/%.sp
	@mkdir -p $(@D)
	sed 's/^\([Xx]dut .*\) clamp_lv$$/\1 $(BLOCK)/' $< > $@

# The behavioural model: OpenVAF compiles the hand-written Verilog-A, and its
# parameters at every corner of the tables come from the sizer's output
$(BUILD)/$(BLOCK).osdi: veriloga/clamp_lv.va
	openvaf veriloga/clamp_lv.va -o $(BUILD)/$(BLOCK).osdi

$(BUILD)/$(BLOCK)_parameters.spice: $(BUILD)/sizes.tcl domains/$(DOMAIN).tcl veriloga/write_parameters.tcl $(SIZER_SOURCES)
	$(TCLSH) veriloga/write_parameters.tcl domains/$(DOMAIN).tcl $(BUILD)/sizes.tcl $(BUILD)/$(BLOCK)_parameters.spice

# The model against the last sign-off run's extracted figures (doc/model.md)
model-compare: $(BUILD)/$(BLOCK).osdi $(BUILD)/$(BLOCK)_parameters.spice $(BUILD)/bench_parameters.spice $(BENCH_DECKS)
	$(TCLSH) veriloga/compare.tcl -benches $(BUILD)/bench_parameters.spice -decks $(BUILD)/benches $(BUILD)/$(BLOCK).osdi $(BUILD)/$(BLOCK)_parameters.spice build/signoff/$(BLOCK)/spec/values.csv build/model_compare

views: $(BUILD)/$(BLOCK).sch $(BUILD)/$(BLOCK).lef $(BUILD)/$(BLOCK)_parameters.spice $(BUILD)/$(BLOCK).osdi
	cp $(BUILD)/$(BLOCK).sch xschem/$(BLOCK).sch
	cp $(BUILD)/$(BLOCK).lef lef/$(BLOCK).lef
	cp $(BUILD)/$(BLOCK)_parameters.spice veriloga/$(BLOCK)_parameters.spice
	test -f xschem/$(BLOCK).sym || cp xschem/clamp_lv.sym xschem/$(BLOCK).sym

tables:
	$(TCLSH) data/make_tables.tcl

# Mismatch beyond CI's 30 samples, on the extracted netlist, each row at its
# own corners: the TLP and ramp rows at tt, the ramp again at fast_hot_high_passives,
# the detector's trip at fast_cold, the powered release at fs_cold_high_passives,
# and the on-time of benches/mismatch.toml at fast_hot
RUNS ?= 200
mc: all
	signoff sim benches/mismatch.toml tlp ramp trip ontime powered --samples $(RUNS) --out build/mc > build/mc.txt 2>&1; \
	    status=$$?; cat build/mc.txt; exit $$status

# Crossings study, outside CI: every bench at every crossing of process,
# supply, temperature and passives on the extracted netlist (doc/crossings.md)
JOBS ?= 2
crossings: all
	$(TCLSH) benches/crossings.tcl -config signoff/$(BLOCK).toml -jobs $(JOBS)

# Our own checks of the built layout, which signoff does not judge: the
# guard ring around the discharge device and the straps' current density
check: check-ring check-straps

check-ring: $(BUILD)/$(BLOCK).gds
	$(PYTHON_EXE) checks/guard_ring.py $(BUILD)/$(BLOCK).gds $(BLOCK)

check-straps: $(BUILD)/$(BLOCK).gds $(BUILD)/sizes.tcl
	$(TCLSH) checks/current_density.tcl $(BUILD)/$(BLOCK).gds $(BUILD)/sizes.tcl domains/$(DOMAIN).tcl

# The sizer's predictions against the last sign-off run's extracted figures
proof: $(BUILD)/predict.tcl
	$(TCLSH) checks/proof.tcl build/signoff/$(BLOCK)/report.json $(BUILD)/predict.tcl

# The datasheet from the last sign-off run's report: the TLP sweep and the
# waveform decks on its extracted netlist at tt, the plots, then the document.
# matplotlib goes into a virtual environment under build/ on first use.
REPORT ?= build/signoff/$(BLOCK)
VENV := build/venv

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib==3.11.2
	touch $@

datasheet: $(VENV)/installed $(BUILD)/sizes.tcl $(BUILD)/$(BLOCK).spice $(BUILD)/bench_parameters.spice
	$(TCLSH) doc/make_datasheet_runs.tcl $(REPORT) build/datasheet
	$(VENV)/bin/python doc/plot_datasheet.py build/datasheet doc
	$(TCLSH) doc/make_datasheet.tcl $(REPORT)

unit:
	$(TCLSH) tests/all.tcl

test:
	bash tests/run.sh

clean:
	rm -rf build spec
