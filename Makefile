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

.PHONY: all netlist test demo signoff crossings mismatch sine plots datasheet clean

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

# 64 held samples of a full-scale sine at 484.375 kHz and their spectrum, at
# tt and then ss_hot, one run at a time.
sine: netlist layout
	signoff sim signoff/extra/sine.toml sine --corner tt,ss_hot -j 1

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

MODEL_SOURCES := $(sort $(wildcard model/*.sv))

.PHONY: model

model: build/model/kh_model_tb

# One build job. gcc 12 can miscompile under -march=native, so the compiler
# flags are cleared to keep any from the environment out of the build. The
# package is named after the file and its class after the cell, hence no
# DECLFILENAME.
build/model/kh_model_tb: $(MODEL_SOURCES)
	@mkdir -p build/model
	@rm -f $@
	CXXFLAGS= CPPFLAGS= verilator --binary -Wall -Wno-DECLFILENAME \
	    -j 1 --build-jobs 1 --top-module kh_model_tb \
	    --Mdir build/model/obj -o $(CURDIR)/$@ $(MODEL_SOURCES)
	@test -x $@ || { echo "kh_model_tb was not built"; exit 1; }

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
# and the sine testbench at tt (make sine).
CORE ?= build/signoff/kh_core
SINE ?= build/signoff/sine.sim.sine/spec/sine/tt

datasheet:
	tclsh tcl/datasheet.tcl $(RUN) $(CORE) $(SINE)
