# abbcal_subdrive build

CELLS := ref_mirror gate_bus main_source trim_array sense_res cmfb_amp sink predriver hbridge sc_comparator phase_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc

.PHONY: all netlists cosim test calibrate clean

all: netlists cosim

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
