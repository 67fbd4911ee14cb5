PDK_ROOT ?= /opt/pdk
export PDK_ROOT

PYTHON ?= python3
NGSPICE ?= ngspice

.PHONY: all cosim edge_path smoke hold_driver

all: cosim edge_path layout model hold_driver

cosim: build/cosim/dalpwm_cosim.so

edge_path: build/spice/edge_path.sp

# vlnggen names the library after the first source that ends in .v, so the
# wrapper is linked in under that name and read as SystemVerilog with -sv
build/cosim/dalpwm_cosim.so: rtl/dalpwm_cosim.sv rtl/dalpwm_control.sv
	rm -rf build/cosim
	mkdir -p build/cosim
	ln -s ../../rtl/dalpwm_cosim.sv build/cosim/dalpwm_cosim.v
	cd build/cosim && $(NGSPICE) vlnggen -- -sv -Wall --top-module dalpwm_cosim \
		dalpwm_cosim.v ../../rtl/dalpwm_control.sv > vlnggen.log 2>&1 \
		|| (cat vlnggen.log; false)
	@test -f $@ || (cat build/cosim/vlnggen.log; echo "vlnggen made no $@"; false)

# The transistor view carries the routed wires of the flow (make edge_wires), and its kit cells
# as extracted from their layouts, because the kit's cell netlists have no junction areas.
build/spice/kit_cells.sp: rtl/edge_path.sv tools/kit_cells.py tools/edge_path_spice.py
	$(PYTHON) tools/kit_cells.py --source rtl/edge_path.sv --folder build/kit_cells --output $@

build/spice/edge_path.sp: rtl/edge_path.sv tools/edge_path_spice.py flow/edge_wires.txt build/spice/kit_cells.sp
	$(PYTHON) tools/edge_path_spice.py --source rtl/edge_path.sv --wires flow/edge_wires.txt \
		--kit build/spice/kit_cells.sp --output $@

# the release benches' HOLD0 driver, bench code only
hold_driver: build/hold_driver/hold_driver.so

build/hold_driver/hold_driver.so: benches/hold_driver.sv
	rm -rf build/hold_driver
	mkdir -p build/hold_driver
	ln -s ../../benches/hold_driver.sv build/hold_driver/hold_driver.v
	cd build/hold_driver && $(NGSPICE) vlnggen -- -sv -Wall --top-module hold_driver \
		hold_driver.v > vlnggen.log 2>&1 || (cat vlnggen.log; false)
	@test -f $@ || (cat build/hold_driver/vlnggen.log; echo "vlnggen made no $@"; false)

build/smoke/cosim_smoke.sp: benches/cosim_smoke.py
	$(PYTHON) benches/cosim_smoke.py --output $@

smoke: all build/smoke/cosim_smoke.sp
	cd build/smoke && $(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1 \
		|| (tail -20 cosim_smoke.log; false)
	$(PYTHON) benches/cosim_smoke.py --report build/smoke/cosim_smoke.log

# real-number model and its testbenches in Icarus

MODEL_SOURCES = model/dalpwm_model.sv rtl/dalpwm_control.sv

.PHONY: model

model: build/model/model_tb.vvp build/model/logic_tb.vvp

build/model/%.vvp: model/%.sv model/periods.svh $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -Wall -I model -s $* -o $@ $< $(MODEL_SOURCES)

# benches and sign-off

.PHONY: function test pytest signoff ring

function: all
	signoff sim signoff/dalpwm.toml function --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, and a failure of one still lets the others run
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; signoff run $$config || status=1; done; exit $$status

ring:
	for corner in tt ss ff; do signoff sim signoff/dalpwm.toml ring_itail --corner $$corner; done

# each block's shortest bench and the trim procedure at the crossings that the
# specification's ranges allow, by hand; doc/crossings.md keeps the figures
CROSSINGS = ss,ff_low_supply,ss_passives_low,ff_passives_high
CROSSING_BENCHES = tail_headroom bias rail_loop rail_history rail_startup

.PHONY: crossings
crossings: all layout
	-signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings/blocks
	-signoff sim benches/crossings.toml ring --corner $(CROSSINGS) --at dac=1 --at trim=0,31 --at start=0,2 --out build/crossings/ring
	-signoff sim benches/crossings.toml trim_here --corner ss,ff_low_supply --out build/crossings/trim

# the ring stage's tail current, headroom and rail load against node wiring and sizes, and the
# same search on the drawn ring, by hand; doc/ring_map.md keeps the figures
.PHONY: ring_map
ring_map: layout
	-signoff sim benches/ring_map.toml ring_map --corner tt,ss_trim,ss,ff,ff_trim --out build/ring_map/present
	-signoff sim benches/ring_map.toml ring_map_sizes --corner tt,ss_trim,ff_trim --out build/ring_map/sizes
	-signoff sim benches/ring_map.toml ring_map_chosen --corner ss,ff --out build/ring_map/chosen
	-signoff sim benches/ring_map.toml ring_itail --corner tt --out build/ring_map/extracted

test: pytest signoff

# layout

MAGIC ?= magic
PYTHON_EXE ?= python3

.PHONY: layout layout_png

layout: build/gds/ring_core.gds

layout_png: doc/ring_core_layout.png

# magic exits with 0 after a script error, so the old GDS is removed first and
# its absence is the failure
build/gds/ring_core.gds: layout/ring_core.tcl spice/ring_stage.sp spice/tap_conv.sp
	mkdir -p build/gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		layout/ring_core.tcl < /dev/null > build/gds/ring_core.log 2>&1
	@test -f $@ || (tail -20 build/gds/ring_core.log; echo "magic wrote no $@"; false)
	@grep -E "^ring_core|^cells|^links" build/gds/ring_core.log

doc/ring_core_layout.png: build/gds/ring_core.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py --gds build/gds/ring_core.gds --output $@

# flow

.PHONY: flow reset_test

# the stock OpenROAD flow of the logic with its timing, spread and power figures
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) benches/flow.py

reset_test:
	$(PYTHON) benches/reset_test.py --folder build/reset

# the first tap edge after a release, which the reset-removal check of the flow needs, from the
# ring_core block runs of the model bench at the flow's two corners; the file is committed
.PHONY: first_edge
first_edge: all
	-signoff sim signoff/dalpwm.toml model --corner ss,ff --out build/first_edge
	$(PYTHON) tools/first_edge.py --runs build/first_edge --output flow/first_edge.tcl

# The routed wire of every edge_path net from the flow's SPEF, for the transistor view, and the
# routed control's answer, for the cosimulated control of the whole circuit. Both files are
# committed, and the flow bench fails when its own route no longer matches them, so each target
# runs the flow whatever its verdict.
.PHONY: edge_wires control_answer
edge_wires:
	-SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) benches/flow.py
	$(PYTHON) tools/edge_wires.py --spef build/flow/results/sky130hd/dalpwm_logic/base/6_final.spef \
		--source rtl/edge_path.sv --output flow/edge_wires.txt

control_answer:
	-SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) benches/flow.py
	cp build/flow/control_answer.txt flow/control_answer.txt
