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
	LAYOUT=$< PNG=doc/trim_array_layout.png SIZE=900x1000 LAYERS="65/20 65/44 66/20 69/20 70/20 72/20" \
	  klayout -zz -r scripts/layout_png.py

# Extracted trim array with its parallel fingers merged, for the whole-IP benches
merged: build/merged/trim_array.spice

build/merged/trim_array.spice: build/layout/trim_array.gds build/xschem/trim_array.spice scripts/merge_fingers.py
	signoff extract layout/extract_c.toml trim_array --to build/extracted_c
	python3 scripts/merge_fingers.py build/extracted_c/trim_array.spice $@

# Magic's antenna check of the drawn array, at the kit's limits and again with the
# metal limits divided by 4 for the margin; writes doc/trim_array_antenna.rst
.PHONY: antenna
antenna: build/layout/trim_array.gds layout/antenna.tcl scripts/antenna_record.py
	rm -rf build/antenna
	mkdir -p build/antenna/kit build/antenna/margin
	cd build/antenna/kit && GDS=$(CURDIR)/$< magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/antenna.tcl </dev/null >antenna.log 2>&1
	cd build/antenna/margin && GDS=$(CURDIR)/$< ANTENNA_DIVIDE=4 magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/antenna.tcl </dev/null >antenna.log 2>&1
	python3 scripts/antenna_record.py build/antenna/kit/antenna.log build/antenna/margin/antenna.log doc/trim_array_antenna.rst

# Mean VDD at each bit's unit sources, from the rc-extracted array
array-rails: netlists layout
	signoff sim layout/rails.toml array_rails -j 2

# Blocks at the crossings beyond the CI corners; writes doc/crossings.rst (34 minutes on 8 cores)
crossings: all
	bash crossings/run.sh

# Controller through the stock OpenROAD flow, into build/flow/ (about 2 minutes on 2 cores)
FLOW_GDS := build/flow/orfs/results/sky130hd/abbcal_ctrl/base/6_final.gds

.PHONY: flow flow-png

flow:
	bash flow/run_flow.sh build/flow

$(FLOW_GDS):
	bash flow/run_flow.sh build/flow

flow-png: $(FLOW_GDS)
	LAYOUT=$< PNG=doc/abbcal_ctrl_layout.png SIZE=800x800 \
	  LAYERS="67/20 67/44 68/20 68/44 69/20 69/44 70/20 70/44 71/20 71/44 72/20" klayout -zz -r scripts/layout_png.py

# Comparator noise from .noise at tt, ss_cold and ff_hot, run without KLU; writes doc/comparator_noise.rst
.PHONY: noise
noise: netlists
	bash noise/run.sh

# The model's calibration from every start code and its yield draws at tt, ss_cold and ff_hot;
# writes doc/model_records.rst and its plots
.PHONY: model-records
model-records: all
	rm -rf build/model_records
	mkdir -p build/model_records
	echo "run on commit $$(git rev-parse --short HEAD) with $$(git status --porcelain --untracked-files=no | wc -l) uncommitted changed files" >build/model_records/source.txt
	python3 -m pip install -q --disable-pip-version-check matplotlib
	status=0; jobs=""; \
	for corner in tt ss_cold ff_hot; do \
	  MODEL_WORKERS=2 signoff sim signoff/abbcal.toml model_yield --corner $$corner --out build/model_records/$$corner \
	    >build/model_records/$$corner.log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	[ $$status -eq 0 ] || { tail -n 3 build/model_records/*.log; exit 1; }
	python3 model/records.py build/model_records doc

# The datasheet's plots from their own runs into build/datasheet/, at most four at once, longest first;
# writes doc/datasheet_*.png and doc/datasheet_runs.rst
.PHONY: datasheet
datasheet: all
	rm -rf build/datasheet
	mkdir -p build/datasheet
	echo "run on commit $$(git rev-parse --short HEAD) with $$(git status --porcelain --untracked-files=no | wc -l) uncommitted changed files" >build/datasheet/source.txt
	python3 -m pip install -q --disable-pip-version-check matplotlib
	printf '%s\n' \
	  'calibrate_127 signoff/abbcal.toml calibrate --corner tt --at iref=100u --at rload=50 --at start_code=127' \
	  'calibrate_0 signoff/abbcal.toml calibrate --corner tt --at iref=100u --at rload=50 --at start_code=0' \
	  'transmit_tt signoff/abbcal.toml transmit --corner tt --at iref=100u --at rload=50' \
	  'code_sweep_tt signoff/abbcal.toml code_sweep --corner tt --at iref=100u --at rload=50' \
	  'code_sweep_ss_cold signoff/abbcal.toml code_sweep --corner ss_cold --at iref=100u --at rload=50' \
	  'code_sweep_ff_hot signoff/abbcal.toml code_sweep --corner ff_hot --at iref=100u --at rload=50' \
	  'vod_conditions_tt datasheet/datasheet.toml vod_conditions --corner tt' \
	  >build/datasheet/runs.txt
	xargs -P 4 -L 1 sh -c 'name=$$0; \
	  echo "signoff sim $$* --samples 0 --out build/datasheet/$$name" >build/datasheet/$$name.cmd; \
	  signoff sim "$$@" --samples 0 --out build/datasheet/$$name >build/datasheet/$$name.log 2>&1 \
	    || { echo "$$name failed, see build/datasheet/$$name.log"; exit 1; }; \
	  find build/datasheet/$$name/spec -size +0 \( -name "*_wave.txt" -o -name "vod_temperature.txt" \) | grep -q . \
	    || { echo "$$name wrote no waveform, see build/datasheet/$$name.log"; exit 1; }' \
	  <build/datasheet/runs.txt
	python3 datasheet/plots.py build/datasheet doc
