# jasmine build and checks

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TYP  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_V   := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v
RTL      := rtl/clock_gate.sv rtl/sar_logic.sv
NETLIST  := build/synth/sar_logic.v
FLOW     := $(wildcard flow/*) scripts/flow_report.py
ROUTED   := build/flow/results/ihp-sg13g2/sar_logic/base/6_final.v
COSIM    := build/cosim/sar_cosim.vvp
MODEL    := build/model/model.vvp
MODEL_SV := model/jasmine_model.sv model/model_tb.sv
PARAMS   ?= tests/cases/model_typical.params
PYTHON   ?= python3
export TMPDIR := /tmp

.PHONY: all build check test signoff plot gds flow clean crossings levels-seeds y-wiring model-run ratings

# Run the eight typical conversions and print each code as its conversion finishes
all: build
	@rm -rf build/levels_tt
	@signoff sim signoff/jasmine.toml levels --corner tt --samples 0 -j 1 --out build/levels_tt \
	  > build/levels_tt.log 2>&1 & pid=$$!; \
	  tail --pid=$$pid -n +1 -F build/levels_tt/spec/levels/tt/codes.txt 2>/dev/null \
	  | awk '{ printf "conversion done at %8.1f ns: code %4d\n", $$1, $$2; fflush() }'; \
	  wait $$pid; status=$$?; cat build/levels_tt.log; exit $$status

build: $(NETLIST) flow $(COSIM) gds $(MODEL)

# Synthesise the logic
$(NETLIST): $(RTL) synth/synth.ys
	@mkdir -p $(dir $@)
	sed 's#$$(LIB)#$(LIB_TYP)#g' synth/synth.ys > build/synth/synth.ys
	yosys -q -l build/synth/yosys.log build/synth/synth.ys

# Place and route the logic, then time it at the slow and fast corners
flow: $(ROUTED)

$(ROUTED): $(RTL) $(FLOW)
	flow/run_flow.sh build/flow || { rm -f $@; exit 1; }

# Build the Icarus image that d_cosim loads, from the routed netlist
$(COSIM): $(ROUTED) sim/sar_cosim.v
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sar_cosim sim/sar_cosim.v $(ROUTED) $(CELL_V) 2> build/cosim/iverilog.log \
	  || { cat build/cosim/iverilog.log; exit 1; }

# Build the model's testbench around the behavioural logic
$(MODEL): $(RTL) $(MODEL_SV)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s model_tb $(RTL) $(MODEL_SV) 2> build/model/iverilog.log \
	  || { cat build/model/iverilog.log; exit 1; }

# Draw one side of the capacitor array. Magic exits 0 after a script error, so the GDS is checked instead.
gds: layout/cdac.tcl cells/cdac.spice
	@mkdir -p build/gds
	rm -f build/gds/cdac.gds
	cd build/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  ../../layout/cdac.tcl < /dev/null > magic.log 2>&1
	@grep '^cdac:' build/gds/magic.log
	@test -s build/gds/cdac.gds || { tail -20 build/gds/magic.log; exit 1; }

# Plot the datasheet's curves from a whole sign-off run: the conversion at 0.7 of full
# scale from the typical levels run, and the model's sine and ramp of one draw at tt
SIGNOFF_RUN ?= build/signoff/jasmine/spec
MODEL_DRAW ?= draw1
plot:
	$(PYTHON) scripts/plot_conversion.py $(SIGNOFF_RUN)/levels/tt/waves.txt 3 doc/conversion.png
	$(PYTHON) scripts/plot_model.py $(SIGNOFF_RUN)/model/tt/$(MODEL_DRAW).sine.codes \
	  $(SIGNOFF_RUN)/model/tt/$(MODEL_DRAW).ramp.codes doc/model_spectrum.png doc/model_linearity.png

# Run the model's sine, ramp and eight levels with one parameter file
model-run: $(MODEL)
	vvp -n $(MODEL) +params=$(PARAMS) +mode=sine +codes=build/model/sine.txt
	$(PYTHON) scripts/model_spectrum.py build/model/sine.txt
	vvp -n $(MODEL) +params=$(PARAMS) +mode=ramp +codes=build/model/ramp.txt
	$(PYTHON) scripts/model_dnl.py build/model/ramp.txt
	vvp -n $(MODEL) +params=$(PARAMS) +mode=levels +codes=build/model/levels.txt

test:
	$(PYTHON) -m pytest -q tests

# Run the array's configuration beside the converter's, and print its report after
signoff: build
	@signoff run signoff/cdac.toml > build/signoff_cdac.log 2>&1 & cdac=$$!; \
	  signoff run signoff/jasmine.toml; jasmine=$$?; \
	  wait $$cdac; cdac_status=$$?; \
	  echo "signoff/cdac.toml:"; cat build/signoff_cdac.log; \
	  echo "make signoff: signoff/jasmine.toml exit $$jasmine, signoff/cdac.toml exit $$cdac_status"; \
	  test $$jasmine -eq 0 -a $$cdac_status -eq 0

check: test signoff

# Run each block's shortest bench at the crossings and write doc/crossings.md
# A missed row is recorded in the report, so the run's own exit status is not fatal here.
crossings: build
	-signoff sim crossings/jasmine_crossings.toml comparator_speed sampler_track settle cdac_cap -j 4 --out build/crossings
	$(PYTHON) scripts/crossings.py crossings/jasmine_crossings.toml build/crossings doc/crossings.md

# Drive both pins to the rails and 0.1 V beyond them at every corner, and once with vref
# raised by 5%, and write doc/ratings.md. A missed row is recorded, so the status is not fatal.
ratings: build
	-signoff sim ratings/jasmine_ratings.toml ratings --at over=1.0,1.2 -j 6 --out build/ratings
	-signoff sim ratings/jasmine_ratings.toml ratings --corner tt --at vref=1.05 -j 1 --out build/ratings_vref
	$(PYTHON) scripts/ratings_table.py build/ratings build/ratings_vref doc/ratings.md

# Run the whole converter over more mismatch samples and write doc/levels_mismatch.md
SEEDS ?= 11
levels-seeds: build
	-signoff sim signoff/jasmine.toml levels --corner tt --samples $(SEEDS) -j 4 --out build/levels_seeds
	$(PYTHON) scripts/seeds.py build/levels_seeds signoff/jasmine.toml doc/levels_mismatch.md

# Run the typical levels on the schematic array with and without three units of wiring on Y
y-wiring: build
	rm -rf build/y_wiring && mkdir -p build/y_wiring
	git archive HEAD | tar -x -C build/y_wiring
	cd build/y_wiring && patch -p1 < ../../tests/cases/y_wiring.patch && $(MAKE) build
	signoff sim signoff/jasmine.toml levels --corner tt --schematic --samples 0 -j 1 --out build/y_wiring_reference \
	  > build/y_wiring_reference.log 2>&1 & \
	(cd build/y_wiring && signoff sim signoff/jasmine.toml levels --corner tt --schematic --samples 0 -j 1 --out build/run \
	  > ../y_wiring.log 2>&1); wait; true
	@echo "y-wiring: without the patch"; grep '^row levels_typical\|^levels tt' build/y_wiring_reference.log
	@echo "y-wiring: with three units on Y"; grep '^row levels_typical\|^levels tt' build/y_wiring.log

clean:
	rm -rf build
