# Wanvgm

CONFIG := signoff/wanvgm.toml
BENCH ?= mix
CORNER ?= tt
JOBS ?= $(shell nproc)
RUN ?= build/signoff/wanvgm

.PHONY: all deps test sim mix layout pictures signoff pending plots datasheet crossings clean model model-card model-cards surface tables logic logic-test flattening flow iref

all: test model logic layout signoff

# Python packages of the measurement scripts
deps:
	python3 -m pip install -q -r requirements.txt

# measurement scripts and their tests
test: deps
	python3 -m pytest -q tests

# one bench at one corner, for example make sim BENCH=gain CORNER=ss_cold
sim: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS)

mix:
	$(MAKE) sim BENCH=mix CORNER=tt

# drawn core, GDS into build/gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := ota quad

layout: $(LAYOUTS:%=build/gds/%.gds) $(LAYOUTS:%=build/reduced/%.spice)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds build/mag/$*
	cd build/mag/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1 < /dev/null || { tail -20 magic.log; exit 1; }
	test -s $@

# extraction with parallel fingers merged, which the whole-mixer benches simulate
build/reduced/%.spice: build/gds/%.gds layout/merge_fingers.py cells/%.spice
	signoff extract signoff/wanvgm_core.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# Verilog-A model
model: build/wanvgm.osdi

build/wanvgm.osdi: model/wanvgm.va
	mkdir -p build
	openvaf $< -o $@

# typical model card, gain surface and controller tables, each generated and committed
model-card: deps layout model
	signoff sim $(CONFIG) model --corner tt
	cp build/signoff/wanvgm.sim.model/spec/model/tt/wanvgm_tt.model model/wanvgm_tt.model

# model cards of the five sign-off corners, from the model bench of one sign-off run
model-cards: deps
	python3 -m model.cards $(RUN) --command "make model-cards RUN=$(RUN)"

surface: deps model
	python3 -m model.surface model/wanvgm_tt.model -o model/surface_tt.csv

tables: deps
	python3 -m model.tables model/surface_tt.csv -o logic/gainctl_table.svh

# gain over the band after the table's flattening, model at tt, recorded in doc/records
flattening: deps model
	python3 -m model.flattening model/wanvgm_tt.model logic/gainctl_table.svh -o doc/records/flattening_tt.csv

# gain controller in Icarus
logic: build/logic/gainctl.vvp

build/logic/gainctl.vvp: logic/gainctl.sv logic/gainctl_table.svh
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -I logic -s gainctl -o $@ logic/gainctl.sv

# table generator, controller against its Python mirror, and the reset test
logic-test: deps logic
	python3 -m pytest -q tests/test_tables.py tests/test_gainctl_rtl.py
	logic/reset_test.sh

# gain controller placed and routed by the stock OpenROAD flow, work folders in build/flow
flow:
	flow/run.sh

# every row at every corner, with the mismatch samples
signoff: deps layout model
	signoff run $(CONFIG) -j $(JOBS)
	signoff run signoff/wanvgm_core.toml -j $(JOBS)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# pictures of the drawn cells, with KLayout's Python
pictures: layout
	$(PYTHON_EXE) doc/layout_plots.py

# README and datasheet curves from the last sign-off run
plots:
	python3 -m pip install -q matplotlib
	python3 doc/plots.py $(RUN)

# datasheet tables from the last sign-off runs of the mixer and the drawn core
datasheet: deps
	python3 doc/datasheet_table.py $(RUN) --core build/signoff/wanvgm_core

# the shortest bench of each block at the crossings of the specification's ranges (outside CI)
CROSSINGS := ff_hot_high,ss_cold_passive_low,ff_hot_passive_high,ss_hot_high
crossings: deps
	signoff sim sweeps/crossings.toml mix gain flat iip3 cmfb startup technique vamp vstep lotail steps startup_low mode_settle triode_mc --corner $(CROSSINGS) -j $(JOBS)

# the gain and technique benches with iref 10% low and high, at the sign-off corners (outside CI)
IREF_CORNERS := tt,ss_hot,ss_cold,ff_hot_low,ff_cold
iref: deps layout
	signoff sim $(CONFIG) gain technique --corner $(IREF_CORNERS) --at i_ref=45u,55u -j $(JOBS)
