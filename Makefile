# jasmine build and checks

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TYP  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_V   := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
RTL      := rtl/clock_gate.sv rtl/sar_logic.sv
NETLIST  := build/synth/sar_logic.v
COSIM    := build/cosim/sar_cosim.vvp
PYTHON   ?= python3
export TMPDIR := /tmp

.PHONY: all build check test signoff plot gds clean

all: build
	signoff sim signoff/jasmine.toml levels --corner tt

build: $(COSIM)

# Synthesise the logic
$(NETLIST): $(RTL) synth/synth.ys
	@mkdir -p $(dir $@)
	sed 's#$$(LIB)#$(LIB_TYP)#g' synth/synth.ys > build/synth/synth.ys
	yosys -q -l build/synth/yosys.log build/synth/synth.ys

# Build the Icarus image that d_cosim loads
$(COSIM): $(NETLIST) sim/sar_cosim.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sar_cosim sim/sar_cosim.v $(NETLIST) $(CELL_V) 2> build/cosim/iverilog.log \
	  || { cat build/cosim/iverilog.log; exit 1; }

# Draw one side of the capacitor array. Magic exits 0 after a script error, so the GDS is checked instead.
gds: layout/cdac.tcl cells/cdac.spice
	@mkdir -p build/gds
	rm -f build/gds/cdac.gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  ../../layout/cdac.tcl < /dev/null > magic.log 2>&1
	@grep '^cdac:' build/gds/magic.log
	@test -s build/gds/cdac.gds || { tail -20 build/gds/magic.log; exit 1; }

# Plot the conversion at 0.7 of full scale from the last typical levels run
plot:
	$(PYTHON) scripts/plot_conversion.py build/signoff/jasmine.sim.levels/spec/levels/tt/waves.txt 3 doc/conversion.png

test:
	$(PYTHON) -m pytest -q tests

signoff: build gds
	signoff run signoff/jasmine.toml

check: test signoff

clean:
	rm -rf build
