# Spodix build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := ota tgate tgate_small clkgen comparator bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
IMAGE := build/rtl/spodix_trim.vvp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := ota tgate tgate_small bias
LAYOUT := $(DRAWN:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists rtl layout picture caps tone test unit signoff speed clkgen-cpu trim-gain crossings clean

all: netlists rtl layout

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, or some runs exit 1 with no netlist
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice --tcl 'set undo_type memory' $<
	@test -s $@

# Drawn cells, by Magic from the kit's device generators
layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@grep -q '^wrote ' build/layout/$*.log || (tail -20 build/layout/$*.log; exit 1)
	@test -s $@

# Layout pictures for the design notes, committed
picture: $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/picture.tcl < /dev/null

rtl: $(IMAGE)

$(IMAGE): rtl/spodix_trim.sv rtl/spodix_trim_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/spodix_trim_cosim.sv rtl/spodix_trim.sv

# Ladder capacitors, generated and committed
caps:
	tclsh scripts/ladder_fit.tcl -write netlist/spodix_caps.spice

tone: all
	signoff sim signoff/spodix.toml tone_1k --corner typical

# CPU time of one trim run at typical (mismatch sample 1) beside the same run at commit
# 85cae74 or REFERENCE, both at once
speed: all
	tclsh scripts/speed.tcl $(REFERENCE)

# CPU time of the clock generator against the one of commit 85cae74 (or CLKGEN_REFERENCE)
CLKGEN_REFERENCE ?= 85cae74

clkgen-cpu: all
	@mkdir -p build/reference $(HOME)/.xschem
	git show $(CLKGEN_REFERENCE):cells/clkgen.sch > build/reference/clkgen.sch
	git show $(CLKGEN_REFERENCE):cells/clkgen.sym > build/reference/clkgen.sym
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/reference -N clkgen.spice --tcl 'set undo_type memory' build/reference/clkgen.sch
	tclsh scripts/clkgen_cpu.tcl build/reference/clkgen.spice build/reference/clkgen_reference.spice

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSINGS := ff_hot_low,ss_cold_high,ff_slow_passives,ss_fast_passives
JOBS ?= 4

# Trim loop gain over 200 mismatch samples at slow_cold, outside CI
trim-gain: all
	signoff sim benches/trim_gain_mismatch.toml trim_gain --corner slow_cold -j $(JOBS) --out build/trim_gain

crossings: all
	signoff sim benches/crossings.toml clkgen loop tone_1k --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/nominal
	signoff sim benches/crossings.toml trim --corner $(CROSSINGS) --samples 2 -j $(JOBS) --out build/crossings/mismatch
	cat build/crossings/nominal/spec/table.md build/crossings/mismatch/spec/table.md

unit:
	tclsh tests/run.tcl

signoff: all
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

test: all unit signoff

clean:
	rm -rf build
