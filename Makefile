# gmc_lpf: logic build, bench support files, tests and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

SIGNOFF_CONFIG := signoff/gmc_lpf.toml
KIT_CELLS := buf_2
PYTHON_EXE ?= python3
JOBS ?= 2
SAMPLES ?= 30
CORNER ?= tt

# Temperatures of the locked corners
temp_tt := 27
temp_ss_1v62_m40c := -40
temp_ff_1v98_85c := 85

.PHONY: all tools rtl kit calibrate flow test logic-test measure-test path-test signoff crossings mismatch code-sweep systematic model-agreement corner-mismatch thd-sweep plots layout clean

all: rtl kit layout

# Missing Debian packages installed, the machine's own tools checked
tools:
	@bash scripts/tools.sh

# Calibration logic, for Icarus and for ngspice's d_cosim
rtl: build/rtl/gmc_cal_cosim.vvp build/rtl/gmc_cal_tb.vvp build/rtl/gmc_lpf_model_tb.vvp \
     build/rtl/logic_tb.vvp build/rtl/logic_reset.vvp

build/rtl/gmc_cal_cosim.vvp: rtl/gmc_cal_mean.sv rtl/gmc_cal.sv tb/gmc_cal_cosim.sv | tools
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/gmc_cal_tb.vvp: rtl/gmc_cal_mean.sv rtl/gmc_cal.sv tb/gmc_cal_reference.sv tb/gmc_cal_tb.sv | tools
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/gmc_lpf_model_tb.vvp: rtl/gmc_cal_mean.sv rtl/gmc_cal.sv model/gmc_lpf_model.sv tb/gmc_lpf_model_tb.sv | tools
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/logic_tb.vvp: rtl/gmc_cal_mean.sv rtl/gmc_cal.sv model/gmc_lpf_model.sv tb/gmc_cal_reference.sv tb/logic_tb.sv | tools
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/logic_reset.vvp: rtl/gmc_cal_mean.sv rtl/gmc_cal.sv tb/logic_reset.sv | tools
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# Kit interface cells for the whole-circuit benches
kit: build/bench/kit_cells.spice

build/bench/kit_cells.spice: scripts/kit_cells.tcl | tools
	tclsh scripts/kit_cells.tcl $@ $(KIT_CELLS)

# Main job: the whole circuit calibrates at the typical corner
calibrate: tools all
	signoff sim $(SIGNOFF_CONFIG) whole --corner tt

# Calibration logic through the OpenROAD flow on sky130hd, into build/flow
flow: tools
	tclsh flow/run.tcl

# Tests
logic-test: build/rtl/gmc_cal_tb.vvp
	vvp -n $<

measure-test: tools
	tclsh tests/run.tcl

# The co-simulated logic from a folder whose path has capitals
path-test: tools
	tclsh tests/case_path.tcl

signoff: tools all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config; \
	done

test: tools logic-test measure-test path-test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Studies outside CI
# Each crossing of the specification's ranges with each block's shortest bench, into doc/crossings.md
crossings: all
	tclsh scripts/crossings.tcl -j $(JOBS) doc/crossings.md

# The whole circuit over mismatch samples at one locked corner (CORNER, tt by default), at the
# corner's own temperature; signoff's status is left to the summary, since a missed stretch row
# alone makes it exit non-zero
mismatch: all
	mkdir -p build/mismatch
	signoff sim $(SIGNOFF_CONFIG) whole --corner $(CORNER) --at temp=$(temp_$(CORNER)) \
	    --samples $(SAMPLES) -j $(JOBS) --out build/mismatch/$(CORNER) 2>&1 \
	    | tee build/mismatch/$(CORNER).log || true
	echo 'source scripts/run_source.tcl; puts [run_source]' | tclsh > build/mismatch/$(CORNER)/source.txt
	tclsh scripts/mismatch.tcl build/mismatch/$(CORNER) $(SAMPLES) $(CORNER)_temp_$(temp_$(CORNER)).0

# The model's mismatch run against the whole circuit's, sample by sample, at one locked corner;
# make mismatch at the same corner comes first
model-agreement: all
	mkdir -p build/model_mc
	signoff sim $(SIGNOFF_CONFIG) model_mc --corner $(CORNER) --at temp=$(temp_$(CORNER)) \
	    --samples $(SAMPLES) -j $(JOBS) --out build/model_mc/$(CORNER) 2>&1 \
	    | tee build/model_mc/$(CORNER).log || true
	echo 'source scripts/run_source.tcl; puts [run_source]' | tclsh > build/model_mc/$(CORNER)/source.txt
	tclsh scripts/model_agreement.tcl build/mismatch/$(CORNER) build/model_mc/$(CORNER) $(SAMPLES) \
	    $(CORNER)_temp_$(temp_$(CORNER)).0 doc/model_agreement_$(CORNER).md

# The whole circuit over mismatch samples at the two other locked corners, one after the other
corner-mismatch: all
	$(MAKE) mismatch CORNER=ss_1v62_m40c
	$(MAKE) mismatch CORNER=ff_1v98_85c

# THD against input amplitude at tt, 50 to 200 mVpp, with the input at 1% THD
thd-sweep: all
	tclsh scripts/thd_sweep.tcl -j $(JOBS) doc/thd_sweep.md

# Replica and filter gm at every DAC code, at the locked corners and the two range-end crossings
code-sweep: all
	bash scripts/tools.sh gnuplot
	tclsh scripts/code_sweep.tcl -j $(JOBS) doc/code_sweep.md

# Cutoff at the continuous frozen code, at the locked corners, the crossings and the range ends;
# CASES picks some of them while trying the generator
systematic: all
	tclsh scripts/systematic.tcl -j $(JOBS) $(if $(CASES),-cases "$(CASES)") doc/systematic.md

# Drawn blocks, each from its own script in layout/ on the kit's device generators and the
# Magic calls of layout/common.tcl
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,\
    $(filter-out layout/common.tcl layout/%_sizes.tcl,$(wildcard layout/*.tcl)))

layout: $(LAYOUTS)

build/layout/gmc_core.gds: layout/gmc_core_sizes.tcl

build/layout/%.gds: layout/%.tcl layout/common.tcl | tools
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $<

# Datasheet plots from the last sign-off run, and the drawn core
plots: layout
	bash scripts/tools.sh gnuplot
	tclsh scripts/plots.tcl build/signoff/gmc_lpf doc
	$(PYTHON_EXE) scripts/layout_png.py build/layout/gmc_core.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/layout.png
	for picture in "cal_dac 700 960" "bias_mirror 1600 160" "comparator 700 960" \
	        "reset_switch 700 960" "cal_mux 800 620"; do \
	    set -- $$picture; \
	    $(PYTHON_EXE) scripts/layout_png.py build/layout/$$1.gds \
	        $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/layout_$$1.png $$2 $$3; \
	done

clean:
	rm -rf build
