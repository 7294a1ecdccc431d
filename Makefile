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

# pull-in across the whole window, 3 and 10 kHz from both rails at every
# corner. signoff sim exits 1 when a run misses a row, so the exit is ignored,
# and the target then fails on any of the 16 runs that wrote no curve.
PULLIN_ENDS := $(foreach corner,$(CORNERS),$(foreach fref,3000.0 10000.0,$(foreach rail,0.0 1.0,$(corner)_fref_$(fref)_rail_$(rail))))
pullin-ends: netlist
	-signoff sim records/recorded.toml pullin --corner tt,ss_hot,ss_cold,ff_cold --at fref=3000,10000 --at rail=0,1 -j 4 --out build/records/pullin-ends
	@for run in $(PULLIN_ENDS); do \
	  test -s build/records/pullin-ends/spec/pullin/$$run/pullin_vc.txt || { echo "$$run wrote no pull-in curve"; exit 1; }; \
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

# the datasheet's curves and the figures of its tables, at typical, and the vc
# window at every corner
# signoff sim exits 1 whenever a row misses its limit, as the pull-in from the
# low rail does, so the runs' exits are ignored here. What signoff printed of
# each run stands beside its folder, and the plot script then fails on any
# data file or figure that a run did not write.
# signoff sets only parameters that a deck uses in braces, and the lock
# bench's ampl reaches its tones through drive, so the THD sweep sets drive,
# the amplitude of both the reference and the signal.
datasheet: all
	@mkdir -p build/datasheet
	-signoff sim signoff/timbel.toml lock --corner tt --at fref=3000,5000,10000 --samples 0 -j 3 --out build/datasheet/lock | tee build/datasheet/lock.txt
	-signoff sim signoff/timbel.toml lock --corner tt --at fref=5000 --at drive=0.025,0.05,0.1,0.125,0.175,0.2 --samples 0 -j 3 --out build/datasheet/thd | tee build/datasheet/thd.txt
	-signoff sim signoff/timbel.toml inputs --corner tt --at centre=3000,5000,10000 -j 3 --out build/datasheet/inputs | tee build/datasheet/inputs.txt
	-signoff sim signoff/timbel.toml pullin --corner tt --at fref=8000 --at rail=0,1 -j 2 --out build/datasheet/pullin
	-signoff sim signoff/timbel.toml vcshift --corner tt,ss_hot,ss_cold,ff_cold -j 3 --out build/datasheet/window
	tclsh scripts/datasheet_plots.tcl build/datasheet doc

clean:
	rm -rf build spec
