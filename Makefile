# GROVE: netlists, logic and sign-off

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
export TMPDIR := /tmp
comma := ,

LEAVES := grove_core grove_ea grove_clkgen grove_startup grove_tapsel grove_filter grove_buf
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
STATES := build/state/seq_done.inc build/state/clkgen_low.inc

all: $(NETLISTS) build/grove_seq.spice $(STATES)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $*.sch > $(CURDIR)/build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

build/grove_seq.v: rtl/grove_seq.sv flow/grove_seq.tcl
	@mkdir -p build
	yosys -q -l build/grove_seq.yosys.log -c flow/grove_seq.tcl

build/grove_seq.spice: build/grove_seq.v tools/verilog_to_spice.tcl
	tclsh tools/verilog_to_spice.tcl build/grove_seq.v \
	  $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice grove_seq > $@.tmp
	mv $@.tmp $@

TCLTESTS := $(wildcard tests/tools/*.test)

# Our own tools' tests: a failing case stays listed and does not stop sign-off
check-tools:
	@passed=0; failed=0; \
	for test in $(TCLTESTS); do \
	  line=$$(tclsh $$test 2>&1 | tee build/$$(basename $$test).log | grep -E 'Total[[:space:]]+[0-9]+' | tail -1); \
	  [ -n "$$line" ] || { echo "$$test printed no summary"; exit 1; }; \
	  echo "$$line"; \
	  passed=$$((passed + $$(echo "$$line" | awk '{print $$5}'))); \
	  failed=$$((failed + $$(echo "$$line" | awk '{print $$9}'))); \
	done; \
	echo "tools: $$passed passed, $$failed failed"

signoff: all
	signoff run signoff/grove.toml

# all of CI: build, our tools' tests, the drawn blocks' sign-off, then the whole sign-off;
# every run goes on after a failure so that CI shows them all
test: all check-tools layout
	status=0; \
	signoff run signoff/grove_core.toml || status=1; \
	signoff run signoff/grove_ea.toml || status=1; \
	signoff run signoff/grove.toml || status=1; \
	exit $$status

# Crossings of the specification's ranges, run by hand; the table goes into the README

CROSSING_CORNERS := ss_hot ff_cold ff_hot_low ss_cold_bcs ff_hot_wcs
CROSSING_BENCHES := trim startup_off clkgen seq tapsel filter buf

# The whole-chip static benches run in a call of their own at the crossings where their
# operating point converges, because signoff writes no value of a row for any corner once
# one of its runs has failed; at 85 C on 1.14 V they run in another call, which shows the
# failure in the log and leaves their cells empty in the table.
STATIC_BENCHES := core noise psrr stab_core stab_buf
STATIC_CORNERS := ff_cold ss_cold_bcs ff_hot_wcs

# main, the ramp start and the static benches at 85 C on 1.14 V, where the lock's corners do not reach
HOT_LOW_CORNERS := ss_hot ff_hot_low
HOT_LOW_BENCHES := main startup

csv = $(subst $(eval) ,$(comma),$(1))

crossings: all
	status=0; \
	signoff sim signoff/grove_crossings.toml $(CROSSING_BENCHES) --corner $(call csv,$(CROSSING_CORNERS)) \
	  --samples 0 -j 2 --out build/signoff/crossings > build/crossings.log 2>&1 || status=1; \
	signoff sim signoff/grove_crossings.toml $(STATIC_BENCHES) --corner $(call csv,$(STATIC_CORNERS)) \
	  --samples 0 -j 4 --out build/signoff/crossings_static >> build/crossings.log 2>&1 || status=1; \
	signoff sim signoff/grove_crossings.toml $(STATIC_BENCHES) --corner $(call csv,$(HOT_LOW_CORNERS)) \
	  --samples 0 -j 4 --out build/signoff/crossings_static_hot_low >> build/crossings.log 2>&1 || status=1; \
	signoff sim signoff/grove_crossings.toml $(HOT_LOW_BENCHES) --corner $(call csv,$(HOT_LOW_CORNERS)) \
	  --samples 0 -j 4 --out build/signoff/crossings_hot_low >> build/crossings.log 2>&1 || status=1; \
	cat build/crossings.log; \
	{ cat build/signoff/crossings/spec/values.csv; \
	  for run in crossings_static crossings_hot_low; do tail -n +2 build/signoff/$$run/spec/values.csv; done; \
	} > build/crossings_values.csv && \
	tclsh tools/crossings_table.tcl build/crossings_values.csv README.md $(CROSSING_CORNERS) && exit $$status

# Clock 200 us after enable, and a 100 ns low pulse on en, at tt; the figures go into the README
order: all
	signoff sim signoff/grove_order.toml late_clock en_glitch --corner tt -j 2 --out build/signoff/order

# one slow_cold start recorded to 2.5 ms, about an hour of CPU; the figures go into the README
long-start: all
	signoff sim signoff/grove_long.toml startup_long --corner slow_cold -j 1 --out build/signoff/long

clean:
	rm -rf build

.PHONY: all check-tools signoff test clean crossings order long-start

# grove_seq on the stock OpenROAD flow, routed under build/flow

FLOW_RESULT := build/flow/results/ihp-sg13g2/grove_seq/base/6_final.odb

flow: $(FLOW_RESULT)

$(FLOW_RESULT): rtl/grove_seq.sv flow/run_flow.sh $(wildcard flow/orfs/*)
	flow/run_flow.sh

.PHONY: flow

# Operating-point hints for the logic: the full chip only converges with every
# flip-flop and clock-driver node given a level

build/state/.spiceinit:
	@mkdir -p $(@D)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $@

build/state/seq_done.inc: tb/state/seq_done.sp build/grove_seq.spice tools/raw_nodeset.tcl build/state/.spiceinit
	cd build/state && ngspice -b ../../tb/state/seq_done.sp > seq_done.log 2>&1
	tclsh tools/raw_nodeset.tcl build/state/seq_done.raw xseq xgrove. hint > $@.tmp
	mv $@.tmp $@

build/state/clkgen_low.inc: tb/state/clkgen_low.sp build/xschem/grove_clkgen.spice tools/raw_nodeset.tcl build/state/.spiceinit
	cd build/state && ngspice -b ../../tb/state/clkgen_low.sp > clkgen_low.log 2>&1
	tclsh tools/raw_nodeset.tcl build/state/clkgen_low.raw xclkgen xgrove. skip > $@.tmp
	mv $@.tmp $@

# Layout: device variants from the kit's PCells, one KLayout session each, then the Magic script

PCELL_rppd_r2 := rppd w=0.5u l=33.5u b=0
PCELL_rppd_r1 := rppd w=0.5u l=22.73u b=0
PCELL_rppd_r30 := rppd w=0.5u l=27.875u b=0
PCELL_rppd_tap := rppd w=0.5u l=4.565u b=0
PCELL_rhigh_rf := rhigh w=0.5u l=45u b=0
PCELL_pmos_mirror := pmos w=10u l=50u ng=1
PCELL_pmos_cascode := pmos w=20u l=10u ng=2
PCELL_pmos_switch := pmos w=10u l=0.5u ng=2
PCELL_pmos_bias := pmos w=2u l=20u ng=1
PCELL_pmos_sense := pmos w=5u l=50u ng=1
PCELL_pmos_sense_cascode := pmos w=5u l=10u ng=1
PCELL_pmos_casbias := pmos w=2.2u l=50u ng=1
PCELL_nmos_bias := nmos w=2u l=4u ng=1
PCELL_nmos_bypass := nmos w=4u l=0.5u ng=1
PCELL_cmim_50 := cmim w=100u l=50u
PCELL_cmim_40 := cmim w=100u l=40u
PCELL_NAMES := rppd_r2 rppd_r1 rppd_r30 rppd_tap rhigh_rf pmos_mirror pmos_cascode pmos_switch \
  pmos_bias pmos_sense pmos_sense_cascode pmos_casbias nmos_bias nmos_bypass cmim_50 cmim_40
PCELL_CELLS := $(PCELL_NAMES:%=build/layout/cells/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/grove_core.gds build/layout/grove_core.lvs.spice

# LVS reference: the schematic netlist without its four wire-load estimates (cparasitic),
# whose place the extracted wiring takes. They stay in the schematic for the whole-chip benches.
build/layout/grove_core.lvs.spice: build/xschem/grove_core.spice
	@mkdir -p $(@D)
	grep -v -w cparasitic $< > $@.tmp
	@test $$(($$(wc -l < $<) - $$(wc -l < $@.tmp))) -eq 4 || { echo "expected four cparasitic lines in $<"; exit 1; }
	mv $@.tmp $@

# The kit's PCell library writes its modules under fixed names in the temporary folder and
# deletes them, so each session gets a folder of its own to keep parallel runs apart
build/layout/cells/%.gds: layout/pcells.py Makefile
	@mkdir -p $(@D)/$*.tmp
	TMPDIR=$(CURDIR)/$(@D)/$*.tmp klayout -b -rd pcell=$(firstword $(PCELL_$*)) -rd name=$* -rd "params=$(wordlist 2,9,$(PCELL_$*))" \
	  -rd out=$@ -r layout/pcells.py > build/layout/cells/$*.log 2>&1

build/layout/grove_core.gds: layout/grove_core.tcl $(PCELL_CELLS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/grove_core.tcl < /dev/null > build/layout/grove_core.log 2>&1
	@grep -q '^grove_core bbox' build/layout/grove_core.log || \
	  { rm -f $@; echo "Magic stopped early (see build/layout/grove_core.log)"; exit 1; }

layout-png: build/layout/grove_core.gds
	@mkdir -p doc/layout
	$(PYTHON_EXE) layout/render.py build/layout/grove_core.gds doc/layout/grove_core.png \
	  "grove_core: make layout-png from layout/grove_core.tcl" 900

.PHONY: layout layout-png

# grove_ea: one kit PCell variant per device size, then the Magic script.
# A variant depends on pcells.py only, so remove build/layout/ea_cells after changing its line.

EA_PCELL_nmos_l60_w2 := nmos w=2u l=60u ng=1
EA_PCELL_nmos_l60_w1 := nmos w=1u l=60u ng=1
EA_PCELL_nmos_l20_w8 := nmos w=8u l=20u ng=1
EA_PCELL_nmos_l4_w16 := nmos w=16u l=4u ng=8
EA_PCELL_nmos_l4_w2 := nmos w=2u l=4u ng=1
EA_PCELL_nmos_l4_w10 := nmos w=10u l=4u ng=1
EA_PCELL_nmos_sw := nmos w=0.5u l=0.13u ng=1
EA_PCELL_nmos_l05 := nmos w=0.5u l=0.5u ng=1
EA_PCELL_pmos_sw := pmos w=0.5u l=0.13u ng=1
EA_PCELL_pmos_l05 := pmos w=0.5u l=0.5u ng=1
EA_PCELL_pmos_l10_w5 := pmos w=5u l=10u ng=1
EA_PCELL_pmos_l10_w20 := pmos w=20u l=10u ng=1
EA_PCELL_pmos_l10_w2 := pmos w=2u l=10u ng=1
EA_PCELL_pmos_l17_w1 := pmos w=1.2u l=17.5u ng=1
EA_CELLS := $(patsubst EA_PCELL_%,build/layout/ea_cells/%.gds,$(filter EA_PCELL_%,$(.VARIABLES)))

layout: build/layout/grove_ea.gds build/layout/grove_ea.lvs.spice
layout-png: layout-png-ea

# LVS reference: the schematic netlist without its wire loads (cparasitic), whose place the
# extracted wiring takes. The three loads stay in the schematic for the whole-chip benches.
build/layout/grove_ea.lvs.spice: build/xschem/grove_ea.spice
	@mkdir -p $(@D)
	grep -v -w cparasitic $< > $@.tmp
	@test $$(($$(wc -l < $<) - $$(wc -l < $@.tmp))) -eq 3 || { echo "expected three cparasitic lines in $<"; exit 1; }
	mv $@.tmp $@

build/layout/ea_cells/%.gds: layout/pcells.py
	@mkdir -p $(@D)/$*.tmp
	TMPDIR=$(CURDIR)/$(@D)/$*.tmp klayout -b -rd pcell=$(firstword $(EA_PCELL_$*)) -rd name=$* -rd "params=$(wordlist 2,9,$(EA_PCELL_$*))" \
	  -rd out=$@ -r layout/pcells.py > build/layout/ea_cells/$*.log 2>&1

build/layout/grove_ea.gds: layout/grove_ea.tcl $(EA_CELLS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/grove_ea.tcl < /dev/null > build/layout/grove_ea.log 2>&1
	@grep -q '^grove_ea bbox' build/layout/grove_ea.log || \
	  { rm -f $@; echo "Magic stopped early (see build/layout/grove_ea.log)"; exit 1; }

layout-png-ea: build/layout/grove_ea.gds
	$(PYTHON_EXE) layout/render.py build/layout/grove_ea.gds doc/layout/grove_ea.png \
	  "grove_ea: make layout-png from layout/grove_ea.tcl" 900

.PHONY: layout-png-ea

# Real-number model: parameter includes from the model bench, and long records
# on the model that CI does not run

MODEL_CORNERS := tt slow_cold fast_hot
MODEL_SOURCES := model/grove_model.sv rtl/grove_seq.sv
MODEL_CLOCK_NS := 5000

# copies the includes that the model bench generates into model/params
model-params: all
	signoff sim signoff/grove.toml model --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j 2 --samples 0
	for corner in $(MODEL_CORNERS); do \
	  mkdir -p model/params/$$corner; \
	  cp build/signoff/grove.sim.model/spec/model/$$corner/grove_model_params.svh model/params/$$corner/; \
	done

model-trim-sweep:
	@mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  iverilog -g2012 -I model/params/$$corner -o build/model/trim_sweep_$$corner.vvp $(MODEL_SOURCES) tb/model/trim_sweep_tb.sv || exit 1; \
	  vvp -n build/model/trim_sweep_$$corner.vvp +clock_ns=$(MODEL_CLOCK_NS) > build/model/trim_sweep_$$corner.txt || exit 1; \
	  echo "$$corner"; grep -v '^point' build/model/trim_sweep_$$corner.txt; \
	done

MODEL_RIPPLE_NS := 5000000

model-ripple:
	@mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  mkdir -p build/model/ripple_$$corner; \
	  iverilog -g2012 -I model/params/$$corner -o build/model/ripple_$$corner/ripple.vvp $(MODEL_SOURCES) tb/model/ripple_tb.sv || exit 1; \
	  (cd build/model/ripple_$$corner && vvp -n ripple.vvp +clock_ns=$(MODEL_CLOCK_NS) +record_ns=$(MODEL_RIPPLE_NS) > ripple.log) || exit 1; \
	  echo "$$corner"; grep ' = ' build/model/ripple_$$corner/ripple.log; \
	done

.PHONY: model-params model-trim-sweep model-ripple
