PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CELLS := input_pairs feedback compensation nmos_load pmos_bias follower
RESISTOR_CELLS := res_1sq res_4sq res_23sq res_ratio
MIRROR_CELLS := mir_n1 mir_n2 mir_n3 mir_n4 mir_n5 mir_n6 mir_n7 mir_p1 mir_p2 mir_p3 mir_p4 mir_p5 mir_p6 mir_p7 mir_n1c mir_n4c mir_n7c mir_p1c mir_p4c mir_p7c
CCPAIR_CELLS := cc_p2 cc_p3 cc_p4 cc_p8 cc_p16 cc_p16_r2 cc_p16_r4 cc_n2 cc_n3 cc_n4 cc_n8 cc_n16 cc_n16_r2 cc_n16_r4
SCHEMATICS := $(CELLS) preamp $(RESISTOR_CELLS) $(MIRROR_CELLS) $(CCPAIR_CELLS)
CONFIGS := preamp resistor ccpair mirror
SIZES := cells/preamp/sizes.toml

export PYTHONPATH := $(CURDIR)

# one thread an ngspice run; idle OpenMP threads of the kit's model libraries otherwise
# spin and slow parallel runs by tens of times on a machine with few cores
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := passive

# the tools want a HOME, and a new user's may be unset
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
endif

.PHONY: all venv lut sizes accept-sizes search devices gds netlists test signoff characterise plots datasheet picture crossings clean
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: signoff

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(PY) -c "import klayout.db, pytest"
	touch $@

lut: build/lut/ready

build/lut/ready: rotip/lut.py rotip/gmid.py $(VENV)/ready
	$(PY) -m rotip.lut --out build/lut --jobs 4
	touch $@

# sizing writes build/sizes; only accept-sizes changes the committed file, which rebuilt compares
sizes: build/sizes/preamp.toml

build/sizes/preamp.toml: cells/preamp/sizing.py cells/preamp/choice.toml rotip/gmid.py rotip/rppd.py build/lut/ready
	$(PY) cells/preamp/sizing.py --tables build/lut --out $@

accept-sizes: build/sizes/preamp.toml
	cp $< $(SIZES)

# the sizes' front of least area against noise, each built and measured in a folder of its own
search: build/lut/ready $(VENV)/ready
	$(PY) cells/preamp/search.py --tables build/lut --out build/search --built 5 --jobs 6 --table doc/preamp_search.rst

devices: build/devices/ready

build/devices/ready: $(CELLS:%=cells/%/layout.py) rotip/devices.py $(SIZES) $(VENV)/ready
	$(PY) -m rotip.devices --sizes $(SIZES) $(CELLS:%=cells/%/layout.py)
	touch $@

gds: $(CELLS:%=build/gds/%.gds) build/gds/preamp.gds $(RESISTOR_CELLS:%=build/gds/%.gds) $(MIRROR_CELLS:%=build/gds/%.gds) $(CCPAIR_CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%/layout.py $(wildcard rotip/*.py) $(SIZES) build/devices/ready
	$(PY) cells/$*/layout.py --sizes $(SIZES) --out $@

# the resistor block reads its own sizes and draws its rppd bodies as it goes
$(RESISTOR_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/%/layout.py cells/%/sizes.toml $(wildcard rotip/*.py) $(VENV)/ready
	$(PY) cells/$*/layout.py --out $@

# the mirror block reads its own sizes
$(MIRROR_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/%/layout.py cells/mir_block/mir_cells.py cells/mir_block/sizes.toml $(wildcard rotip/*.py) $(VENV)/ready
	$(PY) cells/$*/layout.py --out $@

# the common-centroid pair block reads its own sizes
$(CCPAIR_CELLS:%=build/gds/%.gds): build/gds/%.gds: cells/%/layout.py cells/%/sizes.toml $(wildcard rotip/*.py) $(VENV)/ready
	$(PY) cells/$*/layout.py --out $@

netlists: $(SCHEMATICS:%=build/netlist/%.spice)

# the whole preamplifier, from the built cells
build/gds/preamp.gds: cells/preamp/layout.py $(wildcard rotip/*.py) $(CELLS:%=build/gds/%.gds)
	$(PY) cells/preamp/layout.py --gds build/gds --out $@

# xschem wants a .xschem folder in HOME, and undo in memory when several run at once
build/netlist/%.spice: cells/%/$$*.sch $(wildcard cells/*/*.sch cells/*/*.sym) xschemrc $(SIZES)
	mkdir -p build/xschem/.xschem build/netlist
	HOME=$(CURDIR)/build/xschem xschem -n -s -q -x -r --rcfile xschemrc \
		--tcl 'set undo_type memory' -o build/netlist $<
	test -s $@

# some tests read the built cells and their extraction
test: $(VENV)/ready build/lut/ready gds netlists
	$(PY) -m pytest -q tests

signoff: gds netlists sizes
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# datasheet figures that no row of the specification reads
characterise: netlists
	for corner in tt ss_hot ff_cold ss_cold ff_hot; do \
		signoff sim signoff/preamp.toml loop --corner $$corner --schematic || exit 1; \
		signoff sim signoff/preamp.toml points --corner $$corner --schematic || exit 1; \
	done

plots: $(VENV)/ready
	$(PY) benches/preamp/plot.py --run build/signoff/preamp/spec --out doc

# the datasheet's table of every row: the schematic's runs beside the extracted ones of the last signoff run
datasheet: netlists $(VENV)/ready
	for bench in ac noise op step divider; do signoff sim signoff/preamp.toml $$bench --schematic > /dev/null || exit 1; done
	$(PY) benches/preamp/rows.py --out doc/preamp_rows.rst

# every bench once at the crossings that the configuration leaves out, outside CI
crossings: gds netlists
	for bench in ac noise op step; do \
		for corner in ss_cold_high ff_hot_high ss_hot_bcs ff_cold_wcs; do \
			signoff sim benches/preamp/crossings.toml $$bench --corner $$corner --samples 0 | grep "^$$bench $$corner" || exit 1; \
		done; \
	done

picture: build/gds/preamp.gds build/netlist/preamp.spice $(VENV)/ready
	$(PY) cells/preamp/picture.py --out doc/preamp_layout.png

clean:
	rm -rf build/gds build/netlist build/devices build/signoff build/xschem build/lut build/sizes
