PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BLOCKS := lna_core bias_gen peak_detector strongarm decap
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/enktune_lna.toml

.PHONY: all build netlists rtl layout extracted layout-plot test main review crossings bad_inputs plots clean

all: main

build: netlists rtl layout extracted

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: circuits/%.sch $(wildcard circuits/*.sym) $(wildcard circuits/*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(@D) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { rm -f $@; exit 1; }

# DRAWN BLOCKS
# Each drawn block has its layout script layout/BLOCK.tcl and its configuration signoff/BLOCK.toml.
DRAWN := lna_core bias_gen peak_detector strongarm decap

# Magic writes rppd without EXTBlock, which add_extblock.py adds
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null
	$(KLAYOUT_PYTHON) layout/add_extblock.py $@

build/layout/lna_core.gds: layout/tank_decap.tcl

# EXTRACTION
# Magic's R+C extraction keeps every finger a device of its own. merge_fingers.py writes each
# drawn block's signed-off netlist from it: the fingers merged back to ng devices, each device's
# terminals on a net joined with a correction for its strap, every other wire kept. signoff
# extract runs on a copy of the block's configuration that does not name that netlist, and the
# capacitance-only copies serve only the merge check.
extracted: $(DRAWN:%=build/extracted/%_merged.spice)

define DRAWN_BLOCK
build/extracted/$(1)_%_magic.spice: build/layout/$(1).gds build/netlist/$(1).spice signoff/$(1).toml
	@mkdir -p $$(@D)
	sed -e '/^extracted = /d' -e 's/^parasitics = .*/parasitics = "$$*"/' signoff/$(1).toml > build/extracted/$(1)_magic_$$*.toml
	@grep -q '^parasitics = "$$*"' build/extracted/$(1)_magic_$$*.toml
	signoff extract build/extracted/$(1)_magic_$$*.toml $(1)
	mv build/extracted/$(1).spice $$@

build/extracted/$(1)_merged.spice: build/extracted/$(1)_rc_magic.spice build/netlist/$(1).spice layout/merge_fingers.py layout/path_resistance.py
	$(PYTHON) layout/merge_fingers.py $$< $$@ --schematic build/netlist/$(1).spice

build/extracted/$(1)_c_merged.spice: build/extracted/$(1)_c_magic.spice build/netlist/$(1).spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $$< $$@ --schematic build/netlist/$(1).spice
endef
$(foreach block,$(DRAWN),$(eval $(call DRAWN_BLOCK,$(block))))

# the committed pictures doc/BLOCK_layout.png of every drawn block
layout-plot: $(DRAWN:%=build/layout/%.gds)
	@for block in $(DRAWN); do $(PYTHON) doc/plot_layout.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; done

# the datasheet's small-signal plots from a whole `signoff run $(CONFIG)`, which this does not start:
# doc/frequency_response.png and doc/gain_vs_code.png from calibration, lna_ac and lna_noise at every corner,
# and doc/model_calibration.png from the model runs' parameters, rerun over latch offsets
PLOT_RUNS ?= build/signoff/enktune_lna/spec
plots:
	$(PYTHON) doc/plot_rf.py $(PLOT_RUNS) doc
	$(PYTHON) doc/plot_model.py $(PLOT_RUNS)/model doc/model_calibration.png

rtl: build/rtl/tune_fsm.vvp

build/rtl/tune_fsm.vvp: rtl/tune_fsm.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

test: build
	$(PYTHON) -m pytest -q tests

# the whole circuit at the typical corner
main: build
	signoff sim $(CONFIG) calibration --corner tt

clean:
	rm -rf build

# the design review's recorded runs that hold no row
review: build
	signoff sim $(CONFIG) ordinary_decoupling --corner tt

# LU.b and wide-metal spacing of the drawn blocks, measured apart from the kit's DRC deck. A
# block with no N+ diffusion says why, and LU.b is then not applicable to it.
KIT_RULES_decap := --without-nplus "MIMs over a substrate tie ring"

.PHONY: kit_rules
kit_rules: $(DRAWN:%=build/layout/%.gds)
	@$(foreach block,$(DRAWN),$${PYTHON_EXE:?PYTHON_EXE must name a Python with the klayout module} \
	  layout/kit_rules.py build/layout/$(block).gds $(block) $(KIT_RULES_$(block)) || exit 1;)

# CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature and process ranges,
# outside CI. ss_cold is already one of the signoff corners and is repeated here.
CROSSING_CONFIG := benches/crossings.toml
CROSSING_CORNERS := ss_cold ss_cold_high ff_hot_low ss_hot_fast_passives ff_cold_slow_passives
CROSSING_BENCHES := lna_ac lna_stability bias_startup detector_latch detector_phase detector_visits search_offset comparator_offset
CROSSING_SAMPLES := 30

# One figures file a crossing, so that make -j runs the crossings side by side
crossings: $(CROSSING_CORNERS:%=build/crossings/figures.%.txt)
	@cat $^ > build/crossings/figures.txt
	@cat build/crossings/figures.txt

build/crossings/figures.%.txt: build
	@mkdir -p $(@D)
	@rm -f $@ $@.part
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  samples=0; [ $$bench = comparator_offset ] && samples=$(CROSSING_SAMPLES); \
	  log=build/crossings/$$bench.$*.log; \
	  signoff sim $(CROSSING_CONFIG) $$bench --corner $* --samples $$samples -j 1 \
	    --out build/crossings/$$bench.$* > $$log 2>&1 || status=1; \
	  grep -E "^$$bench $*( mismatch)?:|^row " $$log >> $@.part \
	    || { echo "$$bench $*: no figures, see $$log" >> $@.part; status=1; }; \
	done; \
	mv $@.part $@; exit $$status

# BAD INPUTS
# The whole circuit with no tone at all (amplitude 0) from start code 0 at tt, outside CI: about
# 5 minutes on one core. Its result is kept in doc/bad_inputs.md.
BAD_INPUTS_CONFIG := benches/bad_inputs.toml

bad_inputs: build
	signoff sim $(BAD_INPUTS_CONFIG) calibration_no_tone --corner tt -j 1 --out build/bad_inputs

# MAGIC'S OWN EXTRACTION AND THE MERGE CHECK
# Outside CI. layout/rc_configs.py writes copies of $(CONFIG) into build/rc/: rc.toml and c.toml
# simulate Magic's own extraction of the core (every finger separate) with and without its
# resistance, rc_merged.toml the signed-off merged netlist and c_merged.toml the merge of the
# capacitance-only extraction, all with the fast small-signal decks. Each run writes
# build/rc/BENCH.KIND.CORNER.log with its wall time, and a run that fails leaves only a .part
# log, so make -j4 picks up where it stopped.
# make rc_truth: the whole IP's small-signal benches and the model bench on Magic's R+C
#   netlist, the bounding case of the finger model (hours on one core a run).
# make merge_check: paths with equal finger shares on both netlists, and the wiring's effect
#   (R+C against C-only) on the merged netlists against Magic's at every corner.
RC_CORNERS := tt ss_hot ff_cold ss_cold
rc_logs = $(foreach corner,$(RC_CORNERS),$(foreach bench,$(2),build/rc/$(bench).$(1).$(corner).log))
MAGIC_RC := build/extracted/lna_core_rc_magic.spice
MERGED := build/extracted/lna_core_merged.spice

build/rc/rc.toml build/rc/c.toml build/rc/rc_merged.toml build/rc/c_merged.toml &: $(CONFIG) layout/rc_configs.py benches/lna_ac.sp benches/lna_noise.sp benches/lna_stability.sp
	$(PYTHON) layout/rc_configs.py $(CONFIG) build/rc

build/rc/%.log: build/rc/rc.toml $(MERGED) build/extracted/lna_core_c_merged.spice
	@set -- $(subst ., ,$*); start=$$(date +%s); \
	signoff sim build/rc/$$2.toml $$1 --corner $$3 --samples 0 -j 1 --out build/rc/$* > $@.part 2>&1; \
	status=$$?; echo "$$1 on $$2 at $$3: $$(( $$(date +%s) - start )) s" >> $@.part; \
	grep -E "^$$1 $$3:|^row |^$$1 on " $@.part; \
	[ $$status = 0 ] && mv $@.part $@

.PHONY: rc_truth merge_check
rc_truth: $(call rc_logs,rc,lna_ac lna_noise lna_stability model)

merge_check: $(call rc_logs,rc,lna_ac lna_noise) $(call rc_logs,c,lna_ac lna_noise) \
             $(call rc_logs,rc_merged,lna_ac lna_noise) $(call rc_logs,c_merged,lna_ac lna_noise)
	$(PYTHON) layout/merge_check.py $(MAGIC_RC) $(MERGED) build/rc $(RC_CORNERS)
