# ------------------------------------------------------------------------------
# Makefile  build, test and sign off kernelhold
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := kh_core kh_src kh_ota kh_bias kh_phase
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SUBCKTS  := $(CELLS:%=build/sub/%.spice)
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist test demo signoff crossings mismatch atten-pair atten-coupling sine lag plots datasheet clean

all: netlist test

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS) $(SUBCKTS)

# xschem exits 0 on some failures, so the netlist itself is checked.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	    --tcl 'set undo_type memory' $<
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* is missing or cut"; exit 1; }
	@grep -q '^\*\*\.ends' $@ || { echo "netlist of $* is cut"; exit 1; }

# Copies with the top .subckt line restored, which every deck includes. signoff
# drops the copy of each cell that a configuration supplies itself.
build/sub/%.spice: build/xschem/%.spice
	@mkdir -p build/sub
	sed 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/; /^\.end$$/d' $< > $@

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------

test: model
	tclsh tests/all.tcl

# Two cells sampling and holding at tt: input against held current.
demo: netlist layout
	signoff sim signoff/kernelhold.toml lin --corner tt
	tclsh tcl/demo.tcl build/signoff/kernelhold.sim.lin/spec/lin/tt/lin.dat

signoff: netlist layout model
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Longer runs outside CI, whose figures the design notes record: lin, func and
# phase at the crossed corners, and lin and atten over five mismatch samples.
JOBS ?= $(shell nproc)

crossings: netlist layout
	signoff sim signoff/extra/crossings.toml lin func phase -j $(JOBS)

mismatch: netlist layout
	signoff sim signoff/extra/mismatch.toml lin atten -j $(JOBS)

# atten at tt at its own setting and with reltol and vntol ten times tighter
# over the Miller-on hold, side by side. The design notes record the pair.
atten-pair: netlist layout
	@mkdir -p build/extra
	sed -e 's/option reltol=1e-4 vntol=1e-9 /option reltol=1e-5 vntol=1e-10 /' \
	    -e 's/at reltol 1e-4, vntol 1e-9,/at reltol 1e-5, vntol 1e-10,/' \
	    benches/atten.sp > build/extra/atten_tighter.sp
	@grep -q 'option reltol=1e-5 vntol=1e-10 ' build/extra/atten_tighter.sp \
	    || { echo "atten-pair: the tight setting of benches/atten.sp was not found"; exit 1; }
	signoff sim signoff/extra/atten.toml atten atten_tighter --corner tt -j 2

# atten at tt with 0.25 fF from each output to its own side's X, then to the
# other side's, added to a build copy of the whole cell. The design notes
# and the datasheet record both ratios.
COUPLING := 0.25f

atten-coupling: netlist layout
	@mkdir -p build/extra
	sed 's/^\.ends kh_cell/cwireop outp xp $(COUPLING)\ncwireon outn xn $(COUPLING)\n.ends kh_cell/' \
	    spice/kh_cell.spice > build/extra/kh_cell_own.spice
	sed 's/^\.ends kh_cell/cwireop outp xn $(COUPLING)\ncwireon outn xp $(COUPLING)\n.ends kh_cell/' \
	    spice/kh_cell.spice > build/extra/kh_cell_cross.spice
	@for side in own cross; do \
	    grep -q '^cwireop outp x' build/extra/kh_cell_$$side.spice \
	        || { echo "atten-coupling: no .ends kh_cell line in spice/kh_cell.spice"; exit 1; }; \
	    sed 's|^\.include spice/kh_cell\.spice|.include build/extra/kh_cell_'$$side'.spice|' \
	        benches/atten.sp > build/extra/atten_$$side.sp; \
	    grep -q "^.include build/extra/kh_cell_$$side.spice" build/extra/atten_$$side.sp \
	        || { echo "atten-coupling: benches/atten.sp does not include spice/kh_cell.spice"; exit 1; }; \
	done
	signoff sim signoff/extra/atten.toml atten_own atten_cross --corner tt -j 2

# 64 held samples of a full-scale sine at 484.375 kHz and their spectrum, at
# tt and ss_hot, both corners at once.
sine: netlist layout
	signoff sim signoff/extra/sine.toml sine --corner tt,ss_hot -j 2

# Tracking lag at the sine's frequency against the level, at the same corners
lag: netlist layout
	signoff sim signoff/extra/sine.toml lag --corner tt,ss_hot -j 2

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout:
	@mkdir -p build/layout
	@rm -f build/layout/kh_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kh_core.tcl
	@test -s build/layout/kh_core.gds || { echo "kh_core.gds was not written"; exit 1; }

# Picture for the datasheet, 480 pixels wide. Needs xvfb and netpbm.
layout-png: layout
	@mkdir -p doc
	@rm -f build/layout/kh_core.pnm doc/kh_core_layout.png
	xvfb-run -a magic -d XR -noconsole -rcfile $(MAGICRC) layout/kh_core_png.tcl
	pamscale -width 480 build/layout/kh_core.pnm | pnmtopng -compression 9 > doc/kh_core_layout.png
	@test -s doc/kh_core_layout.png || { echo "kh_core_layout.png was not written"; exit 1; }

# ------------------------------------------------------------------------------
# Real-number model
# ------------------------------------------------------------------------------

MODEL_PACKAGE := model/kh_model.sv
CHAIN_SOURCES := $(MODEL_PACKAGE) model/kh_cell_real.sv model/kh_chain_tb.sv
CHAINS        := build/model/kh_chain_tb build/model/kh_chain_lossy_tb

.PHONY: model model-params

model: build/model/kh_model_tb $(CHAINS)

# One build job. gcc 12 can miscompile under -march=native, so the compiler
# flags are cleared to keep any from the environment out of the build. The
# package is named after the file and its class after the cell, hence no
# DECLFILENAME.
VERILATE = CXXFLAGS= CPPFLAGS= verilator --binary -Wall -Wno-DECLFILENAME -j 1 --build-jobs 1

build/model/kh_model_tb: $(MODEL_PACKAGE) model/kh_model_tb.sv
	@mkdir -p build/model
	@rm -f $@
	$(VERILATE) --top-module kh_model_tb \
	    --Mdir build/model/obj -o $(CURDIR)/$@ $^
	@test -x $@ || { echo "kh_model_tb was not built"; exit 1; }

# Two cells with real ports in a chain. The parameter file is a module
# parameter, fixed when the testbench is built, so the lossy copy whose gain
# is out of budget has a build of its own.

build/model/kh_chain_tb:       CHAIN_PARAMS := tests/cases/model_tt.params
build/model/kh_chain_lossy_tb: CHAIN_PARAMS := tests/cases/model_lossy.params

$(CHAINS): $(CHAIN_SOURCES)
	@mkdir -p build/model
	@rm -f $@
	$(VERILATE) --top-module kh_chain_tb --timescale 1ns/1ps \
	    -GPARAMS='"$(abspath $(CHAIN_PARAMS))"' \
	    --Mdir $@.obj -o $(CURDIR)/$@ $(CHAIN_SOURCES)
	@test -x $@ || { echo "$@ was not built"; exit 1; }

# Parameter files of every corner from a finished sign-off run, for a chip's
# simulation. The copies are committed.
model-params:
	tclsh tcl/modelparams.tcl $(RUN) model/params

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

# Drawn from a finished signoff run folder into doc/, with captions in
# doc/plots.txt. The model writes its sine table in the same run. Needs
# Debian's gnuplot-nox.
RUN        ?= build/signoff/kernelhold
MODEL_SINE ?= $(RUN)/spec/model/tt/model_sine.dat
PLOTS      ?= held_error acquisition noise model_sine

plots:
	tclsh tcl/plots.tcl $(RUN) $(MODEL_SINE) $(PLOTS)

# Tables of the datasheet from the same run, the kh_core configuration's run
# and the sine testbench at tt and ss_hot (make sine).
CORE ?= build/signoff/kh_core
SINE ?= build/signoff/sine.sim.sine/spec/sine

datasheet:
	tclsh tcl/datasheet.tcl $(RUN) $(CORE) $(SINE)
