# abbcal_subdrive build

CELLS := ref_mirror gate_bus main_source trim_array sense_res cmfb_amp sink predriver hbridge sc_comparator phase_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc

.PHONY: all netlists cosim test calibrate clean crossings layout layout-png array-rails merged

all: netlists cosim layout merged

netlists: $(NETLISTS)

# xschem needs a config folder, which CI's empty HOME lacks
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

cosim: build/abbcal_cosim.vvp

build/abbcal_cosim.vvp: rtl/abbcal_cosim.sv rtl/abbcal_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

test: all
	bash tests/run_tests.sh

clean:
	rm -rf build

# One calibration at tt from code 0, nominal Iref and load
calibrate: all
	signoff sim signoff/abbcal.toml calibrate --corner tt --at iref=100u --at rload=50 --at start_code=0

# Trim array layout, drawn by Magic with the kit's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/trim_array.gds

build/layout/trim_array.gds: layout/trim_array.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/trim_array.tcl </dev/null >magic.log 2>&1
	@grep -q '^LAYOUT WRITTEN$$' build/layout/magic.log && test -s $@ || { echo "see build/layout/magic.log"; rm -f $@; exit 1; }

layout-png: build/layout/trim_array.gds
	LAYOUT=$< PNG=doc/trim_array_layout.png klayout -zz -r layout/trim_array_png.py

# Extracted trim array with its parallel fingers merged, for the whole-IP benches
merged: build/merged/trim_array.spice

build/merged/trim_array.spice: build/layout/trim_array.gds build/xschem/trim_array.spice scripts/merge_fingers.py
	signoff extract layout/extract_c.toml trim_array
	python3 scripts/merge_fingers.py build/extracted/trim_array.spice $@

# Mean VDD at each bit's unit sources, from the rc-extracted array
array-rails: netlists layout
	signoff sim signoff/trim_array.toml array_rails -j 2

# Blocks at the crossings beyond the CI corners; writes doc/crossings.rst (34 minutes on 8 cores)
crossings: all
	bash crossings/run.sh
