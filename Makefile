XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CORE_LEAVES := balance_array preamp strongarm_latch bias_mirror
LEAVES := $(CORE_LEAVES) vbe_source
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
SENSOR_FF ?= 831.4

# the configurations run at the same time, each one's output printed whole when it ends
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(filter-out %.limits.toml,$(CONFIGS)))

.PHONY: all netlists logic layout convert test unit signoff $(SIGNOFF_RUNS) crossings mismatch plots clean
all: netlists logic layout convert

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $(notdir $<) >/dev/null 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

logic: build/logic/sar_control.vvp

layout: $(LEAVES:%=build/layout/%.gds) build/layout/ticsense_core.gds

build/layout/balance_array.gds: layout/bottom_switch.tcl

# the core reads the leaves' GDS and writes its LEF beside its GDS
build/layout/ticsense_core.gds: $(CORE_LEAVES:%=build/layout/%.gds)
build/layout/ticsense_core.lef: build/layout/ticsense_core.gds

# each script writes CELL.gds in its working folder
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  $(abspath $<) > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no GDS, see $(@D)/$*.log"; exit 1; }

# the clock gate is the kit's cell, simulated from the kit's functional model
KIT_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/logic/sar_control.vvp: rtl/sar_control.sv rtl/decimator.sv rtl/sar_control_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s sar_control_cosim $^ \
	  $(KIT_MODELS)/primitives.v $(KIT_MODELS)/sky130_fd_sc_hd.v

# one conversion at the typical corner on the extracted blocks, outside sign-off
build/convert/header.spice:
	@mkdir -p $(@D)
	printf '%s\n' '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt' \
	  '.temp 27' '.param vdd=1.8' '.param vref=1.0' > $@

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice
	signoff extract signoff/$*.toml $*

build/extracted/ticsense_core.spice: build/layout/ticsense_core.gds spice/ticsense_core.spice $(NETLISTS)
	signoff extract signoff/ticsense_core.toml ticsense_core

build/convert/cells.spice: $(CORE_LEAVES:%=build/extracted/%.spice) build/extracted/ticsense_core.spice
	@mkdir -p $(@D)
	cat $^ > $@
	sed -n '/^\.subckt sky130_fd_sc_hd__buf_2 /,/^\.ends/p' $(KIT_CELLS) >> $@

convert: netlists logic build/convert/header.spice build/convert/cells.spice
	SIGNOFF_DIR=$(abspath build/convert) SIGNOFF_HEADER=$(abspath build/convert/header.spice) \
	SIGNOFF_NETLIST=$(abspath build/convert/cells.spice) SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt \
	  tclsh benches/conversion.tcl --single $(SENSOR_FF)

test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: netlists logic layout
	$(MAKE) --no-print-directory -j$(words $(SIGNOFF_RUNS)) --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	signoff run signoff/$*.toml

# recorded runs outside CI
crossings: netlists logic layout
	tclsh benches/crossings.tcl

mismatch: netlists logic layout
	tclsh benches/mismatch.tcl

# datasheet plots from the last signoff run of ticsense, and the layout picture
plots: layout
	tclsh doc/plots/plots.tcl build/signoff/ticsense doc/plots
	tclsh doc/plots/temperature.tcl build/signoff/vbe_source doc/plots
	for cell in $(LEAVES) ticsense_core; do \
	  $(PYTHON_EXE) doc/plots/layout.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done

clean:
	rm -rf build
