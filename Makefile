# saiga-chop build

CELLS := chop_mod amp_core chop_demod lpf bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists sim late-vm test tcltest signoff pending clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a settings folder even under an empty HOME
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

sim: netlists
	signoff sim signoff/channel.toml channel --corner tt

# late excitation after the sense-node reset, an open case kept outside CI
late-vm: netlists
	signoff sim signoff/channel.toml late_vm --corner ss_cold

tcltest:
	tclsh tests/all.tcl

signoff: netlists
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "open items in signoff/pending:"
	@cat signoff/pending

test: tcltest signoff pending

clean:
	rm -rf build
