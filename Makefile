PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
COSIM := build/cosim/sar_cal_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SYSTEM_RUN := build/signoff/belvar.sim.system/spec/system/tt

.PHONY: all netlists cosim system test signoff clean
.DELETE_ON_ERROR:

all: netlists cosim system

netlists: $(NETLISTS)

# xschem exits non-zero on some good netlists, so the written file is judged instead
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	-@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $(@D)/$*.log; rm -f $@; exit 1; }

cosim: $(COSIM)

$(COSIM): rtl/sar_cal_cosim.v rtl/sar_cal.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen ../../rtl/sar_cal_cosim.v ../../rtl/sar_cal.sv > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen built no library"; tail -20 $(@D)/vlnggen.log; exit 1; }

# the whole circuit at tt, and a plot of its output and vctl
system: build/plots/system_tt.png

build/plots/system_tt.png: netlists cosim
	signoff sim signoff/belvar.toml system --corner tt
	@mkdir -p $(@D)
	gnuplot -e "data='$(SYSTEM_RUN)/system.dat'; output='$@'" scripts/system_plot.gp

test: netlists cosim
	tclsh tests/all.tcl
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
