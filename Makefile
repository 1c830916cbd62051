.SECONDEXPANSION:
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
COSIM := build/cosim/sar_cal_cosim.so
MODEL := build/model/belvar.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIDE_CONFIGS := $(filter-out signoff/belvar.toml,$(CONFIGS))
SYSTEM_RUN := build/signoff/belvar.sim.system/spec/system/tt
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
comma := ,
JOBS ?= $(shell nproc)
CROSSED := ss_cold_fastrc,ss_hot_fastrc,ff_cold_slowrc,ff_hot_slowrc,sf_cold,fs_hot,ff_hot_low,ff_hot_high,ss_cold_high,tt_hot_low
LAYOUTS := $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell).gds)
EXTRACTED := $(foreach cell,$(DRAWN),build/layout/$(cell)/$(cell)_pex.spice)

.PHONY: all netlists layout pex layout-png antenna cosim model system test signoff clean records datasheet-plots
.PHONY: comparator-300 trim-agc-point dac-range11 crossed crossed-belvar crossed-vga_stage crossed-trim_dac model-sweep level-samples stage-rc
.DELETE_ON_ERROR:

all: netlists layout pex cosim model system

netlists: $(NETLISTS)

# xschem exits non-zero on some good netlists, so the written file is judged instead
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	-@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat $(@D)/$*.log; rm -f $@; exit 1; }

# each layout script draws its cell in its own folder and writes CELL.gds there
layout: $(LAYOUTS)

build/layout/%.gds: layout/$$(notdir $$*).tcl
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no layout for $(notdir $(@D))"; tail -20 $(@D)/magic.log; exit 1; }

# extracted netlists with capacitance, flattened and with parallel fingers merged
pex: $(EXTRACTED)

build/layout/%_pex.spice: build/layout/%.gds build/xschem/$$(notdir $$*).spice scripts/pex_extract.tcl scripts/pex.tcl
	cd $(@D) && LAYOUT_GDS=$(CURDIR)/$< LAYOUT_CELL=$(notdir $*) \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/scripts/pex_extract.tcl < /dev/null > extract.log 2>&1
	@test -s $(@D)/$(notdir $*)_magic.spice || { echo "magic extracted nothing from $(notdir $*)"; tail -20 $(@D)/extract.log; exit 1; }
	tclsh scripts/pex.tcl $(@D)/$(notdir $*)_magic.spice build/xschem/$(notdir $*).spice $(notdir $*) $@

# the kit's antenna deck on every drawn cell, since signoff runs no antenna rules for kind analog
antenna: layout
	tclsh scripts/antenna.tcl -out build/antenna $(LAYOUTS)

# pictures of the drawn cells for the datasheet, in the kit's layer colours
layout-png: $(foreach cell,$(DRAWN),doc/$(cell)_layout.png)

doc/%_layout.png: build/layout/$$*/$$*.gds scripts/layout_plot.py
	@mkdir -p build/plots
	klayout -b -r scripts/layout_plot.py -rd gds=$(CURDIR)/$< -rd png=$(CURDIR)/build/plots/$*.png -rd pdk=$(PDK_ROOT) > build/plots/$*_plot.log 2>&1
	@test -s build/plots/$*.png || { echo "klayout drew no picture of $*"; tail -20 build/plots/$*_plot.log; exit 1; }
	convert build/plots/$*.png -resize 640x640 -colors 32 PNG8:$@

cosim: $(COSIM)

$(COSIM): rtl/sar_cal_cosim.v rtl/sar_cal.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen ../../rtl/sar_cal_cosim.v ../../rtl/sar_cal.sv > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen built no library"; tail -20 $(@D)/vlnggen.log; exit 1; }

model: $(MODEL)

$(MODEL): model/belvar.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { echo "openvaf refused the model"; cat $(@D)/openvaf.log; rm -f $@; exit 1; }

# the calibration logic through the stock OpenROAD flow, afresh into build/flow
.PHONY: flow
flow:
	tclsh flow/flow.tcl

# the whole circuit at tt, and a plot of its output and vctl
system: build/plots/system_tt.png

build/plots/system_tt.png: netlists layout pex cosim
	signoff sim signoff/belvar.toml system --corner tt
	@mkdir -p $(@D)
	gnuplot -e "data='$(SYSTEM_RUN)/system.dat'; output='$@'" scripts/system_plot.gp

# the datasheet's figures from the folder of a whole run of signoff/belvar.toml (make test)
DATASHEET_RUN ?= build/signoff/belvar

datasheet-plots:
	tclsh scripts/datasheet_plots.tcl $(DATASHEET_RUN) build/plots/datasheet
	gnuplot -e "data='build/plots/datasheet'; doc='doc'" scripts/datasheet_plots.gp
	gnuplot -e "data='$(DATASHEET_RUN)/spec/system/tt/system.dat'; output='doc/system_tt.png'" scripts/system_plot.gp

# the drawn cells' own configurations are short and mostly single-threaded, so they run beside belvar
test: netlists layout pex antenna cosim model
	tclsh tests/all.tcl
	@mkdir -p build/test
	@for config in $(SIDE_CONFIGS); do \
	  name=build/test/$$(basename $$config .toml); \
	  (signoff run -j 2 $$config > $$name.log 2>&1; echo $$? > $$name.status) & \
	done; \
	echo "signoff run signoff/belvar.toml"; signoff run signoff/belvar.toml; status=$$?; wait; \
	for config in $(SIDE_CONFIGS); do \
	  name=build/test/$$(basename $$config .toml); echo "signoff run $$config"; cat $$name.log; \
	  [ "$$(cat $$name.status)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# runs too long for CI, recorded under runs/ with what the command printed, misses too
define record
	@mkdir -p runs build/runs
	signoff sim -j $(JOBS) $(2) --out build/runs/$(1) > build/runs/$(1).log 2>&1; echo $$? > build/runs/$(1).status
	{ echo "# $(3)"; echo; \
	  echo "Written by \`make $(4)\` with \`signoff sim $(2)\`, which exited with status $$(cat build/runs/$(1).status)."; \
	  echo "The block is what that command printed; the table and runs/$(1).csv are its spec/table.md and spec/values.csv."; \
	  echo; echo '```'; cat build/runs/$(1).log; echo '```'; echo; cat build/runs/$(1)/spec/table.md; } > runs/$(1).md
	cp build/runs/$(1)/spec/values.csv runs/$(1).csv
	@test "$$(cat build/runs/$(1).status)" = 0
endef

records: comparator-300 trim-agc-point dac-range11 crossed model-sweep level-samples stage-rc

comparator-300: netlists
	$(call record,comparator_300,signoff/belvar.toml comparator --corner tt --samples 300,Comparator offset with 300 samples at tt,$@)

trim-agc-point: netlists layout pex cosim
	$(call record,trim_agc_point,runs/records.toml trim_agc --corner tt,Offset after calibration with the loop held at the 100 mVpp point,$@)

dac-range11: netlists layout pex cosim
	$(call record,dac_range11_ac,signoff/belvar.toml ac --corner ss_cold --at range1=1 --at range0=1 --at code=0$(comma)63,Signal path at range 11 and both code ends at ss_cold,$@)
	$(call record,dac_range11_trim,signoff/belvar.toml trim --corner ss_cold --at range1=1 --at range0=1,Calibration at range 11 at ss_cold,$@)

# the stage with Magic's resistance network against the capacitance-only netlist, so that the wiring is measured
stage-rc: netlists layout
	$(call record,stage_c,signoff/vga_stage.toml stage --corner tt$(comma)ss_cold,Gain stage on the capacitance-only extraction at tt and ss_cold,$@)
	$(call record,stage_rc,runs/vga_stage_rc.toml stage --corner tt$(comma)ss_cold,Gain stage on Magic's resistance and capacitance extraction at tt and ss_cold,$@)
	{ echo; echo '## Against the capacitance-only extraction'; echo; cat build/runs/stage_c/spec/table.md; } >> runs/stage_rc.md

# the whole circuit on the level bench's mismatch samples, and the two levels side by side
level-samples: netlists layout pex cosim
	$(call record,level_system,signoff/belvar.toml system --corner tt$(comma)ss_cold --samples 12,Whole circuit on 12 mismatch samples at tt and ss_cold,$@)
	$(call record,level_block,signoff/belvar.toml level --corner tt$(comma)ss_cold --samples 12,Level bench with the same 12 seeds at tt and ss_cold,$@)
	tclsh scripts/level_compare.tcl build/runs/level_system build/runs/level_block > build/runs/level_compare.md
	{ echo; echo "## Whole circuit against the level bench"; echo; \
	  echo "Written by \`tclsh scripts/level_compare.tcl\` from the two runs above: the regulated level at vset 0.25 V at each corner, nominal and over the 12 seeds, then each run's detector code and level. The kit draws each device's mismatch in netlist order, so one seed is a different part in each bench, and the benches are compared as distributions."; \
	  echo; cat build/runs/level_compare.md; } >> runs/level_system.md

# the model bench at the four corners, then the model's full dynamic range at each corner's parameters
model-sweep: netlists layout pex model
	$(call record,model_sweep,signoff/belvar.toml model --corner tt$(comma)ss_hot$(comma)ss_cold$(comma)ff_cold,Model against the transistors and its full dynamic-range sweep,$@)
	tclsh scripts/model_sweep.tcl build/runs/model_sweep $(MODEL) runs/model_sweep_levels doc/model_sweep.png > build/runs/model_sweep_levels.log 2>&1 \
	  || { cat build/runs/model_sweep_levels.log; exit 1; }
	{ echo; echo "## Dynamic-range sweep"; echo; \
	  echo "Written by \`tclsh scripts/model_sweep.tcl\` from the model cards of the runs above, so every figure in this section is the model's: the loop settles on 20 mVpp at 200 MHz from maximum gain, then the input steps to each amplitude at 3 us. Output level over the last 0.3 us of 6 us; settling to within 1 dB of it. runs/model_sweep_levels.csv holds the figures and doc/model_sweep.png plots them."; \
	  echo; echo '```'; cat build/runs/model_sweep_levels.log; echo '```'; } >> runs/model_sweep.md
	{ echo; echo "## Parameters at each corner"; echo; \
	  echo "What the model bench printed at each corner of the run above (spec/model/CORNER/command.log), then the card it wrote (model_card.spice)."; \
	  for c in tt ss_hot ss_cold ff_cold; do echo; echo "### $$c"; echo; echo '```'; \
	    cat build/runs/model_sweep/spec/model/$$c/command.log build/runs/model_sweep/spec/model/$$c/model_card.spice; echo '```'; done; } >> runs/model_sweep.md
	cp build/runs/model_sweep/spec/model/tt/model_gain.png doc/model_gain_tt.png

crossed: crossed-belvar crossed-vga_stage crossed-trim_dac

crossed-belvar: netlists layout pex cosim
	$(call record,crossed_belvar,runs/belvar_crossed.toml ac shunt noise startup loop psrr offset comparator trim system --corner $(CROSSED) --samples 0,Whole circuit and block benches at crossed corners,$@)

crossed-vga_stage: netlists layout pex
	$(call record,crossed_vga_stage,runs/vga_stage_crossed.toml stage --corner $(CROSSED),Gain stage at crossed corners,$@)

crossed-trim_dac: netlists layout pex
	$(call record,crossed_trim_dac,runs/trim_dac_crossed.toml dac --corner $(CROSSED) --samples 0,Trim dac at crossed corners,$@)

clean:
	rm -rf build
