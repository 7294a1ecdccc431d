PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LEAVES := mrc multiplier ota limiter vcshift bias
NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAVES))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := build/gds/mrc.gds build/gds/ota.gds build/gds/bpf.gds
CORNERS := tt ss_hot ss_cold ff_cold

.PHONY: all netlist layout model layout-png sim test unit signoff window injection levels supplytone pullin-ends crossings datasheet clean
.PHONY: model-fits model-sweep model-spectrum model-pullin

all: netlist layout model

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

model: build/model/timbel.osdi

build/model/timbel.osdi: model/timbel.va
	@mkdir -p build/model
	openvaf $< -o $@

# Magic runs in a folder of its own under build, where it leaves its files
layout: $(LAYOUTS)

build/gds/mrc.gds: layout/mrc.tcl
build/gds/ota.gds: layout/ota.tcl
build/gds/bpf.gds: layout/bpf.tcl layout/mrc.tcl layout/ota.tcl spice/bpf.spice

build/gds/%.gds:
	@mkdir -p build/magic/$* build/gds
	@rm -f $@
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	@if grep -q 'Error' build/magic/$*/magic.log || ! test -s $@; then cat build/magic/$*/magic.log; rm -f $@; exit 1; fi

layout-png: build/gds/bpf.gds
	$(PYTHON_EXE) layout/picture.py build/gds/bpf.gds bpf doc/bpf_layout.png 1600

sim: all
	signoff sim signoff/timbel.toml lock --corner tt --at fref=5000 --samples 0 --out build/sim | tee build/sim.log
	@tr ',' '\n' < build/sim.log | grep -E 'f0_hz|f0_err_pct|q=|thd_db'

unit:
	tclsh tests/run.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

# recorded runs, too long for CI
window: netlist
	@for corner in $(CORNERS); do signoff sim records/recorded.toml vcshift --corner $$corner --out build/records/window-$$corner; done

injection: netlist
	signoff sim records/recorded.toml injection --corner tt --at fin=3000,5000,10000 --out build/records/injection-tt
	signoff sim records/recorded.toml injection --corner ss_hot --at fpervolt=18210 --out build/records/injection-ss_hot
	signoff sim records/recorded.toml injection --corner ss_cold --at fpervolt=27970 --out build/records/injection-ss_cold
	signoff sim records/recorded.toml injection --corner ff_cold --at fpervolt=35240 --out build/records/injection-ff_cold

# supply ripple on vcm, gf, the wells and vc at the 3 kHz and 10 kHz lock points
levels: netlist
	signoff sim records/recorded.toml levels --corner tt,ss_hot,ss_cold,ff_cold --at vdiff=-0.7,0.3 -j 4 --out build/records/levels

supplytone: netlist
	signoff sim records/recorded.toml supplytone --corner tt --out build/records/supplytone

# block benches, and the lock bench at 3 and 10 kHz, at the crossings; start-up from a 1 ms ramp
CROSSINGS := ss_cold_high,ff_hot_low,ff_wcs,ss_bcs
crossings: netlist
	signoff sim records/recorded.toml bias vcshift limiter mrc multiplier stability startup --corner $(CROSSINGS) --out build/records/crossings-blocks
	signoff sim records/recorded.toml lock --corner $(CROSSINGS) --at fref=3000,10000 --samples 0 --out build/records/crossings-lock
	signoff sim records/recorded.toml startup --corner tt,ss_hot,ss_cold,ff_cold --at tramp=1e-3 --out build/records/startup-slow

# pull-in across the whole window, each from the rail farthest from its lock
# point at the corner where that rail lies farthest in frequency. A run whose
# figures miss a row exits 1, so the second run goes on after the first, and
# the target then fails on a run that wrote no curve.
pullin-ends: netlist
	-signoff sim records/recorded.toml pullin --corner ff_cold --at fref=3000 --at rail=1 --out build/records/pullin-3k-high
	-signoff sim records/recorded.toml pullin --corner ss_hot --at fref=10000 --at rail=0 --out build/records/pullin-10k-low
	@for run in pullin-3k-high pullin-10k-low; do \
	  test -s "$$(ls build/records/$$run/spec/pullin/*/pullin_vc.txt 2>/dev/null | head -n 1)" || { echo "$$run wrote no pull-in curve"; exit 1; }; \
	done

# the Verilog-A model from the model bench's fit at each corner: lock at 3 to
# 10 kHz, the locked slave's spectrum, and pull-in from both integrator rails
model-fits: all
	@for corner in $(CORNERS); do signoff sim signoff/timbel.toml model --corner $$corner --out build/records/model-$$corner || exit 1; done

model-sweep: model-fits
	tclsh scripts/model_records.tcl sweep $(CORNERS)

model-spectrum: model-fits
	tclsh scripts/model_records.tcl spectrum $(CORNERS)

model-pullin: model-fits
	tclsh scripts/model_records.tcl pullin $(CORNERS)

# the datasheet's curves, at typical and the vc window at every corner
# signoff sim exits 1 whenever a row misses its limit, as the pull-in from the
# low rail does, so the runs' exits are ignored here. The plot script then
# fails on any data file that a run did not write.
datasheet: all
	-signoff sim signoff/timbel.toml lock --corner tt --at fref=3000,5000,10000 --samples 0 -j 3 --out build/datasheet/lock
	-signoff sim signoff/timbel.toml pullin --corner tt --at fref=8000 --at rail=0,1 -j 2 --out build/datasheet/pullin
	-signoff sim signoff/timbel.toml vcshift --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/datasheet/window
	tclsh scripts/datasheet_plots.tcl build/datasheet doc

clean:
	rm -rf build spec
