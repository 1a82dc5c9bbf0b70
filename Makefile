# CEDAR: build, demo and test, from the repository root.
#   make           netlists of the xschem leaves, the logic's d_cosim library and kit-cell netlist,
#                  and the drawn race core (build/layout/cedar_core.gds, with its LVS netlist)
#   make demo      converts a 10 pF sensor at typical and prints the code and the calibrated reading
#   make test      what CI runs: build, signoff run (whole, the logic bench among its benches), then pytest
SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(CELLS:%=build/cells/%.spice)

LOGIC_BUILD := build/logic
LOGIC_RTL   := rtl/cedar_pkg.sv rtl/cedar_ripple.sv rtl/cedar_ctrl.sv
LOGIC_CG    := rtl/sim/sky130_fd_sc_hd__dlclkp_1.sv
VLNGGEN     ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: all netlists layout layout-png logic logic-test logic-smoke logic-gl-sim logic-cells demo test clean crossings mismatch-5p ripple-phases range-ratio sweep
all: netlists logic layout

netlists: $(NETLISTS)

# xschem needs a ~/.xschem (tool notes); undo in memory lets many run at once. xschem exits
# non-zero on a shorted instance pin, which stops the build.
build/cells/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# The drawn race core (layout/cedar_core.tcl, Magic and the kit's device generators) and the netlist
# that LVS matches it to: spice/cedar_core.spice with the xschem leaves it instantiates as
# subcircuits (also the leaves' netlist for their block benches).
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LVS  := build/layout/cedar_core_lvs.spice
CORE_DRV  := build/layout/cedar_core_drivers.spice
layout: build/layout/cedar_core.gds $(CORE_LVS) $(CORE_DRV)

build/layout/cedar_core.gds: layout/cedar_core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cedar_core.tcl </dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# The committed picture of the core (doc/cedar_core_layout.png), from the GDS just built.
layout-png: build/layout/cedar_core.gds
	klayout -b -r tools/layout_png.py -rd gds=$< -rd png=doc/cedar_core_layout.png

$(CORE_LVS): spice/cedar_core.spice build/cells/cedar_chain.spice build/cells/cedar_dcomp.spice build/cells/cedar_fdly.spice
	@mkdir -p $(@D)
	{ echo "* cedar_core for LVS and the leaves' block benches: spice/cedar_core.spice and its leaves (made by make)"; \
	  cat spice/cedar_core.spice; \
	  for f in $(filter build/cells/%,$^); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$f; done; } > $@

# The real drivers and loads of the core's own bench (benches/core.sp), as subcircuits: the launch
# shifters, the clear's down-shifter, the decisions' up-shifters and the edge generator.
$(CORE_DRV): build/cells/cedar_lshi.spice build/cells/cedar_lsdn.spice build/cells/cedar_lsup.spice build/cells/cedar_edgegen.spice
	@mkdir -p $(@D)
	{ echo "* drivers and loads of benches/core.sp (made by make)"; \
	  for f in $^; do sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $$f; done; } > $@

logic: $(LOGIC_BUILD)/cedar_cosim.so $(LOGIC_BUILD)/cedar_ctrl_gl.spice $(LOGIC_BUILD)/cedar_ctrl_glp.spice \
  $(LOGIC_BUILD)/cedar_tb_cosim.so

# d_cosim library (ngspice's vlnggen and Verilator). vlnggen names the library after its first
# *.v argument, so a link cedar_cosim.v -> rtl/cedar_cosim.sv gives cedar_cosim.so. The libraries
# are replaced by a rename, never written over in place: a simulation that has one loaded crashed
# when a rebuild wrote over it (doc/failures.md F19).
$(LOGIC_BUILD)/cedar_cosim.so: $(LOGIC_RTL) $(LOGIC_CG) rtl/cedar_cosim.sv
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim
	ln -s $(CURDIR)/rtl/cedar_cosim.sv $(LOGIC_BUILD)/cosim/cedar_cosim.v
	cd $(LOGIC_BUILD)/cosim && ngspice -b $(VLNGGEN) -- --top-module cedar_cosim \
	  cedar_cosim.v $(addprefix $(CURDIR)/,$(LOGIC_RTL) $(LOGIC_CG)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f $(LOGIC_BUILD)/cosim/cedar_cosim.so || { tail -20 $(LOGIC_BUILD)/cosim/vlnggen.log; exit 1; }
	cp $(LOGIC_BUILD)/cosim/cedar_cosim.so $@.new && mv $@.new $@

# What the converter benches co-simulate: the same logic beside the bench's SoC sequencer, in one
# library (benches/tb/cedar_tb_cosim.sv: two Verilator libraries in one ngspice process crash it).
TB_SV := benches/tb/cedar_tb_seq.sv benches/tb/cedar_tb_cosim.sv
$(LOGIC_BUILD)/cedar_tb_cosim.so: $(LOGIC_RTL) $(LOGIC_CG) rtl/cedar_cosim.sv $(TB_SV)
	rm -rf $(LOGIC_BUILD)/tb
	mkdir -p $(LOGIC_BUILD)/tb
	ln -s $(CURDIR)/benches/tb/cedar_tb_cosim.sv $(LOGIC_BUILD)/tb/cedar_tb_cosim.v
	cd $(LOGIC_BUILD)/tb && ngspice -b $(VLNGGEN) -- --top-module cedar_tb_cosim cedar_tb_cosim.v \
	  $(addprefix $(CURDIR)/,rtl/cedar_cosim.sv benches/tb/cedar_tb_seq.sv $(LOGIC_RTL) $(LOGIC_CG)) \
	  > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $(LOGIC_BUILD)/tb/cedar_tb_cosim.so || { tail -20 $(LOGIC_BUILD)/tb/vlnggen.log; exit 1; }
	@grep -o 'dseq,9,0\|dout,25,0' $(LOGIC_BUILD)/tb/cedar_tb_cosim_obj_dir/outputs.h | tr '\n' ' ' \
	  | grep -qx 'dseq,9,0 dout,25,0 ' || { echo "vlnggen's output order is not dseq, dout (benches/cedar_tb.inc)"; exit 1; }
	@grep -o 'din,[0-9]*,0' $(LOGIC_BUILD)/tb/cedar_tb_cosim_obj_dir/inputs.h | grep -qx 'din,18,0' \
	  || { echo "vlnggen's input is not din[18:0] (benches/cedar_tb.inc's 19 adc_bridges)"; exit 1; }
	cp $(LOGIC_BUILD)/tb/cedar_tb_cosim.so $@.new && mv $@.new $@

# Kit-cell netlist for the energy bench: Yosys writes Verilog and JSON, tools/gl2spice.py the SPICE.
$(LOGIC_BUILD)/cedar_ctrl_gl.json: rtl/synth.ys $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c rtl/synth.ys

$(LOGIC_BUILD)/cedar_ctrl_gl.spice: $(LOGIC_BUILD)/cedar_ctrl_gl.json tools/gl2spice.py
	$(PYTHON) tools/gl2spice.py $< $@

# The same netlist with each cell group on its own probed rail (benches/blocks/logic_cells.sp).
$(LOGIC_BUILD)/cedar_ctrl_glp.spice: $(LOGIC_BUILD)/cedar_ctrl_gl.json tools/gl2spice.py
	$(PYTHON) tools/gl2spice.py --probe --name cedar_ctrl_glp $< $@

# The logic's bench (also run by signoff as the command bench `logic`).
logic-test:
	sh tests/logic/run.sh

# Smoke runs of the logic alone in ngspice (block benches, by hand).
logic-smoke: $(LOGIC_BUILD)/cedar_cosim.so
	ngspice -b benches/blocks/logic_cosim.sp 2>&1 | tee $(LOGIC_BUILD)/logic_cosim.log | grep -E '^(code|done_t|ovf) ='
	@grep -q '^code = 35$$' $(LOGIC_BUILD)/logic_cosim.log

# The kit-cell logic's energy by cell group over an offset run and a 10 pF run (lever E5). Fails
# unless both codes read right and every figure is there.
LOGIC_CELLS_FIGURES := e_cg_ctrl_pj e_cg_wd_pj e_ctrl_ff_pj e_wd_pj e_count_pj e_outputs_pj \
  e_ctrl_comb_pj e_groups_pj e_total_pj e_fixed_pj e_fixed_conv_pj
logic-cells: $(LOGIC_BUILD)/cedar_ctrl_glp.spice
	ngspice -b benches/blocks/logic_cells.sp > $(LOGIC_BUILD)/logic_cells.log 2>&1
	@grep -E '^(code[12]|done[12]|e_[a-z_]+_pj) =' $(LOGIC_BUILD)/logic_cells.log
	@grep -q '^code1 = 14$$' $(LOGIC_BUILD)/logic_cells.log || { echo "logic-cells: code1 is not 14"; exit 1; }
	@grep -q '^code2 = 165$$' $(LOGIC_BUILD)/logic_cells.log || { echo "logic-cells: code2 is not 165"; exit 1; }
	@for f in $(LOGIC_CELLS_FIGURES); do \
	  grep -qE "^$$f = -?[0-9][0-9.e+-]*$$" $(LOGIC_BUILD)/logic_cells.log || { echo "logic-cells: no figure $$f"; exit 1; }; done

logic-gl-sim: $(LOGIC_BUILD)/cedar_ctrl_gl.spice
	ngspice -b benches/blocks/logic_gl.sp > $(LOGIC_BUILD)/logic_gl.log 2>&1
	@grep -E '^(code|done_t|ovf|pre_rise|e_vdd_pj) =' $(LOGIC_BUILD)/logic_gl.log
	@grep -q '^code = 35$$' $(LOGIC_BUILD)/logic_gl.log

# A 10 pF sensor at typical, with the offset and reference runs that calibrate it (benches/demo.sp).
demo: all
	signoff sim signoff/cedar.toml demo --corner tt

# What CI runs. pytest comes last, so that its closing line closes the log.
test: all
	tools/ci_signoff.sh
	$(PYTHON) -m pytest -q tests

# Outside CI: the crossings the ranges allow (benches/extra/crossings.toml), the 5 pF reading over
# 10 mismatch samples at typical (benches/extra/mismatch.toml) and the ripple row at four phases
# (benches/extra/ripple_phases.toml); figures go to doc/crossings.md, doc/mismatch.md and
# doc/failures.md by hand, with the run that made them.
# (the block benches with a VDD supply: signoff refuses a deck that never uses the corner's {vdd};
# fdly, loop, cref, mux_leak and lshi have none and are not in this list)
CROSS_BLOCKS  := droop mux_ron mux_cap lsup lsdn dcomp edgegen
CROSS_CORNERS := ss_cold_vddhi,ff_hot_vddlo,ss_hot_vddlo,ss_rc_low,ff_rc_high
crossings: all
	signoff sim benches/extra/crossings.toml cal finish $(CROSS_BLOCKS) --corner $(CROSS_CORNERS) \
	  --samples 0 --out build/crossings | tee build/crossings.log

mismatch-5p: all
	signoff sim benches/extra/mismatch.toml cal --corner tt --samples 10 --out build/mismatch \
	  | tee build/mismatch.log

# The ripple row at four phases of the square at typical (benches/extra/ripple_phases.toml): the
# record of the two phases CI does not run beside the two it does (doc/failures.md F15).
ripple-phases: all
	signoff sim benches/extra/ripple_phases.toml ripple4 --corner tt --out build/ripple_phases \
	  | tee build/ripple_phases.log

# The slope ratio K for stitching coarse readings, the model's 20 pF codes in both ranges beside the
# ratio bench's transistor codes, and the OVF thresholds from the model, at typical (bench
# model_coarse: tools/cedar_model.py --coarse). K and the thresholds go into rtl/cedar_pkg.sv by hand,
# with the run that made them.
range-ratio: all
	signoff sim signoff/cedar.toml model_coarse --corner tt --out build/range_ratio \
	  | tee build/range_ratio.log

# Transistor readings at 2, 4, 8, 16, 20 and 30 pF fine and 8, 32 and 120 pF coarse (stitched with K)
# at typical, the model's beside them (bench sweep: tools/cedar_sweep.py, benches/sweep.sp); recorded
# in doc/sweep.md.
sweep: all
	signoff sim signoff/cedar.toml sweep --corner tt --out build/sweep | tee build/sweep.log

clean:
	rm -rf build
