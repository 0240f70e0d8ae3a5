# saiga-chop build

CELLS := chop_mod amp_core chop_demod lpf servo bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := $(wildcard layout/*.tcl)
LAYOUTS := $(DRAWN:layout/%.tcl=build/layout/%.gds)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layouts layout-pictures sim crossings cmfb-samples test tcltest signoff pending clean curves characteristics plots model modeltest

all: netlists layouts model

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# xschem needs a settings folder even under an empty HOME
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# each layout script draws its cell and writes build/layout/CELL.gds
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null
	@test -s $@ || { echo "magic wrote no layout for $*"; exit 1; }

# the channel model's self-checking bench, compiled by Icarus Verilog
model: build/model/channel_tb.vvp

build/model/channel_tb.vvp: model/channel.sv model/channel_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

modeltest: model
	vvp -n build/model/channel_tb.vvp

sim: netlists layouts
	signoff sim signoff/channel.toml channel --corner tt

# pictures of the drawn cells, committed under doc/
layout-pictures: layouts
	$(PYTHON_EXE) scripts/plots/layout_png.py $(LAYOUTS)

# datasheet curves from what the last sign-off run left in build/signoff
curves:
	tclsh scripts/plots/curves.tcl

# the datasheet's table of characteristics, from the same run
characteristics:
	tclsh scripts/plots/characteristics.tcl

plots: curves characteristics layout-pictures

# each block's shortest bench once at the crossings of the ranges, outside CI
crossings: netlists layouts
	tclsh scripts/crossings.tcl

# CMFB phase margin over the ff_hot mismatch samples, outside CI
cmfb-samples: netlists layouts
	signoff sim crossings/cmfb_samples.toml cmfb_loop --corner ff_hot
	signoff sim crossings/cmfb_samples.toml cmfb_loop_lp --corner ss_hot

tcltest:
	tclsh tests/all.tcl

signoff: netlists layouts
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

test: tcltest signoff curves characteristics pending

clean:
	rm -rf build
