CORNER ?= tt
PYTHON ?= python3
WIRE_SCALE ?= 1
CONFIG := signoff/lulvane.toml
# one sign-off worker a core, each running one single-threaded simulation
JOBS ?= $(shell nproc)

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlists/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)

.PHONY: all netlists rtl logic lock lock47 behavioural test unit signoff plots model bringup wires2x datasheet clean

all: netlists rtl

netlists: $(NETLISTS)

build/netlists/%.spice: xschem/%.sch scripts/netlist.py xschem/xschemrc $(wildcard xschem/asap7/*.sym)
	WIRE_SCALE=$(WIRE_SCALE) $(PYTHON) scripts/netlist.py $<

rtl: build/rtl/lulvane_logic.vvp build/rtl/lock_logic.vvp

build/rtl/lulvane_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s lulvane_logic -o $@ $(RTL)

build/rtl/lock_logic.vvp: $(RTL) benches/lock_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -s lock_logic -o $@ $(RTL) benches/lock_logic.sv

lock: netlists rtl
	signoff sim $(CONFIG) lock --corner $(CORNER)

logic: rtl
	$(PYTHON) benches/logic.py

model: netlists rtl
	signoff sim $(CONFIG) model --corner $(CORNER)

lock47: netlists rtl
	signoff sim $(CONFIG) lock47 --corner tt

behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp > run.log 2>&1; tail -20 run.log

unit: netlists rtl
	$(PYTHON) -m pytest -q tests

signoff: netlists rtl
	signoff run -j $(JOBS) $(CONFIG)

test: unit signoff

plots:
	$(PYTHON) scripts/plot_lock.py build/signoff/lulvane.sim.lock/spec/lock/tt/lock.dat doc/plots/lock_tt.png

bringup wires2x datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
