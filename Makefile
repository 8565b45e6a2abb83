# 2.4 GHz ADC clock PLL on SKY130

CORNER ?= tt
CONFIG := signoff/pll.toml
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTEST := python3 -m pytest -q -p no:cacheprovider

BLOCKS := bias wincmp pump pfd pfd_pump_lpf divider buffer tail_gate
SWAPS := step1_lpf step2_pfd step3_pump step4_divider

.PHONY: area all lock tune fm blocks swaps unit signoff test behavioural pending clean model fit logic rtl reset mirror replica study crossings crossings_bench layout pex tank buses buses_check bus_rc picture plots flow noise noise_plot start temp spur duty

all: test

# Magic exits 0 when its script fails (a missing kit, for one), so a target that draws the tank checks that
# the GDS was written.
GDS := build/layout/tank.gds
DRAW := rm -f $(GDS) && $(MAGIC) layout/tank.tcl < /dev/null && test -s $(GDS) || { echo "Magic wrote no $(GDS)" >&2; exit 1; }

# drawn tank: GDS and cells in build/layout
layout:
	test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }
	$(DRAW)

# the drawn tank's netlist for the PLL's benches: Magic's extraction with its parallel fingers merged
# (every target that simulates the PLL's configuration needs it; `make pex` remakes it)
PEX := build/pex/tank.spice
pex:
	rm -f $(PEX)
	$(MAKE) --no-print-directory $(PEX)

$(PEX): layout/tank.tcl layout/merge_parallel.tcl circuits/tank.spice
	$(DRAW)
	signoff extract signoff/tank.toml tank
	mkdir -p build/pex
	tclsh layout/merge_parallel.tcl build/extracted/tank.spice $(PEX)

# the tank buses' series resistance from the geometry that the drawn tank records, as the subcircuit that
# every bench carries beside the capacitance-only extraction
BUSES := build/layout/tank_buses.tsv
buses:
	rm -f $(BUSES) && $(DRAW)
	tclsh layout/bus_resistance.tcl $(BUSES) circuits/tank_buses.spice

# the committed subcircuit against the layout as drawn now
buses_check:
	rm -f $(BUSES) && $(DRAW)
	mkdir -p build/buses
	tclsh layout/bus_resistance.tcl $(BUSES) build/buses/tank_buses.spice > build/buses/table.txt
	cmp -s circuits/tank_buses.spice build/buses/tank_buses.spice || \
		{ echo "circuits/tank_buses.spice differs from the drawn tank's buses: make buses" >&2; exit 1; }

# the buses' resistance against Magic's resistance extraction, outside CI: the tank alone at tt, code 12
# and 0.9 V, with the capacitance-only extraction with and without tank_buses and with Magic's RC netlist,
# whole and with one net group's wiring made ideal at a time; then, per unit of Magic's network, each
# device terminal where Magic puts it against the same current spread over the device's own sheet
BUS_RC := build/bus_rc
bus_rc: $(PEX)
	rm -rf $(BUS_RC) && mkdir -p $(BUS_RC)
	{ cat signoff/tank.toml; printf '\n[[cell]]\nname = "tank"\nparasitics = "rc"\n'; } > $(BUS_RC)/tank_rc.toml
	signoff extract $(BUS_RC)/tank_rc.toml tank --out $(BUS_RC)/extract --to $(BUS_RC)/rc
	sed 's/^\.subckt tank /.subckt tank_rc /; s/^\.ends tank$$/.ends tank_rc/' $(BUS_RC)/rc/tank.spice > $(BUS_RC)/tank_rc.spice
	python3 layout/bus_rc_groups.py $(BUS_RC)/tank_rc.spice $(BUS_RC)/tank_rc_groups.spice
	signoff sim $(CONFIG) pump_mirror --corner tt --out $(BUS_RC)/header_run > /dev/null
	sed '/^\.include cells.spice/,$$d' $(BUS_RC)/header_run/spec/pump_mirror/tt/run.sp > $(BUS_RC)/header.spice
	ngspice -b layout/bus_rc.sp > $(BUS_RC)/bus_rc.log 2>&1 || { tail -20 $(BUS_RC)/bus_rc.log >&2; exit 1; }
	grep '^bus_rc' $(BUS_RC)/bus_rc.log
	OMP_NUM_THREADS=1 python3 layout/bus_rc_artefacts.py $(BUS_RC)/extract/cells/tank/rc/flat.res.ext

# the drawn tank's own sign-off: DRC, LVS, extraction, tank_tune and the layout fault
tank: layout
	signoff run signoff/tank.toml

# doc/tank_layout.png from the drawn tank, named on the plot by RUN_NAME; the plot needs a Python with the
# klayout module
PYTHON_EXE ?= python3
picture: layout
	test -n "$(RUN_NAME)" || { echo "give RUN_NAME, for example RUN_NAME='commit 0ccea62'" >&2; exit 2; }
	$(PYTHON_EXE) -c "import klayout.db" || { echo "$(PYTHON_EXE) has no klayout module: set PYTHON_EXE" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot.py "$(RUN_NAME)"

# area estimate of the blocks not drawn, from their schematics' device footprints
AREA_BLOCKS := bias lc_core tapref cml2cmos divider pfd pump lpf wincmp
area:
	python3 -m meas.area $(wildcard circuits/*.spice) -- $(AREA_BLOCKS)

# doc/tuning_tt.png and doc/lock_tt.png from a whole run's spec folder, named on each plot by RUN_NAME
RUN_SPEC ?= build/signoff/pll/spec
plots:
	test -n "$(RUN_NAME)" || { echo "give RUN_NAME, for example RUN_NAME='CI of 0ccea62'" >&2; exit 2; }
	PYTHONPATH=. python3 doc/plots.py $(RUN_SPEC) "$(RUN_NAME)"

# controller through the stock OpenROAD flow, the whole run's flow bench on its own: slack at the slow and
# fast corners, violations, size, power and CPU; the flow's files land in build/flow/spec/flow/tt/flow
flow:
	signoff sim $(CONFIG) flow --out build/flow

# random-jitter estimate at tt, the bench that the whole run judges, on its own
noise: $(PEX)
	signoff sim $(CONFIG) noise --corner tt --out build/noise

# phase noise by source at tt from a run's noise bench, doc/noise_tt.png
noise_plot:
	test -n "$(RUN_NAME)" || { echo "give RUN_NAME, for example RUN_NAME='CI of 0ccea62'" >&2; exit 2; }
	PYTHONPATH=. python3 doc/noise_plot.py $(RUN_SPEC) "$(RUN_NAME)"

# closed loop on transistors at one corner, with its figures
lock: $(PEX)
	signoff sim $(CONFIG) loop --corner $(CORNER)

tune: $(PEX)
	signoff sim $(CONFIG) vco_tune --corner $(CORNER)

# block measurements, fit, cold starts, loop analysis and temperature ramps on the model
model: $(PEX)
	signoff sim $(CONFIG) model --corner $(CORNER)

# block measurements and fitted model parameters alone
fit: $(PEX)
	signoff sim $(CONFIG) model_blocks --corner $(CORNER)

# controller: cold start and failing calibration around the model at tt, and the RTL cases
logic: $(PEX)
	signoff sim $(CONFIG) logic --corner tt

# RTL cases alone, and the reset test
rtl: $(PEX)
	signoff sim $(CONFIG) logic_rtl --corner tt

reset: $(PEX)
	signoff sim $(CONFIG) logic_reset --corner tt

# bandwidth and margin after trim with the trim constant, the filter or the tank's capacitance on vctrl
# scaled, on the fitted blocks of the last whole run's model bench
STUDY_RUN ?= build/signoff/pll/spec/model
study:
	python3 -m model.trim_study $(foreach c,tt ss ff,$(STUDY_RUN)/$(c)/blocks.json $(STUDY_RUN)/$(c)/choices.json)

# each block's shortest bench at the corner crossings, outside CI, with the figures in doc/crossings.rst
CROSSINGS := ss_cold ff_hot ff_rc_high ss_rc_low
CROSS_BENCHES := block_bias block_wincmp block_pfd block_pump block_pfd_pump_lpf pump_replica block_divider \
	block_buffer block_tail_gate vco_tune vco_start vco_temp
CROSS_RUNS := $(foreach c,$(CROSSINGS),$(foreach b,$(CROSS_BENCHES),build/crossings/$(c).$(b).log))

crossings: $(CROSS_RUNS)
	tclsh benches/crossings_doc.tcl build/crossings > doc/crossings.rst

# one bench at the crossings again (make crossings_bench BENCH=block_pump), the other sections kept
# as doc/crossings.rst has them
crossings_bench: $(PEX)
	test -n "$(BENCH)"
	rm -f $(foreach c,$(CROSSINGS),build/crossings/$(c).$(BENCH).log)
	$(MAKE) --no-print-directory $(foreach c,$(CROSSINGS),build/crossings/$(c).$(BENCH).log)
	tclsh benches/crossings_doc.tcl build/crossings --keep doc/crossings.rst $(BENCH) > build/crossings/crossings.rst
	mv build/crossings/crossings.rst doc/crossings.rst

build/crossings/%.log: $(PEX)
	mkdir -p build/crossings
	echo "commit=$$(git describe --always --dirty)" > $@
	signoff sim benches/crossings.toml $(word 2,$(subst ., ,$*)) --corner $(word 1,$(subst ., ,$*)) \
		--out build/crossings/$* >> $@ 2>&1; echo "exit=$$?" >> $@

# start-up from rest at every code, and the lock window of one code across temperature
start: $(PEX)
	signoff sim $(CONFIG) vco_start --corner $(CORNER)

temp: $(PEX)
	signoff sim $(CONFIG) vco_temp --corner $(CORNER)

# reference spur of the locked pump over its mismatch samples, and the buffer's duty over its own with
# their mean and sigma
spur: $(PEX)
	signoff sim $(CONFIG) pump --corner $(CORNER) --samples 5

duty: $(PEX)
	signoff sim $(CONFIG) buffer --corner $(CORNER) --samples 10
	python3 -m meas.duty_spread build/signoff/pll.sim.buffer/spec/values.csv

# the pump's outputs against their setting
mirror:
	signoff sim $(CONFIG) pump_mirror --corner $(CORNER)

# loop margin of the pump's replica buffer
replica: $(PEX)
	signoff sim $(CONFIG) pump_replica --corner $(CORNER)

# vctrl to frequency response of the oscillator at loop frequencies
fm: $(PEX)
	signoff sim $(CONFIG) vco_fm --corner $(CORNER)

# every block bench at one corner
blocks: $(PEX)
	for block in $(BLOCKS); do signoff sim $(CONFIG) block_$$block --corner $(CORNER) || exit 1; done

# the loop with blocks swapped for transistors one at a time
swaps: $(PEX)
	for step in $(SWAPS); do signoff sim $(CONFIG) swap_$$step --corner $(CORNER) || exit 1; done

# behavioural loop with the planned filter, no kit models
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp > loop.log 2>&1
	cd build/behavioural && PYTHONPATH=../.. python3 -m meas.lock edges.txt levels.txt

unit:
	$(PYTEST) tests

signoff: $(PEX)
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs; each configuration's run is timed for the CPU budget, and the calibration deck times the machine
TIMED := /usr/bin/time -f "%e %U %S" -o
test: unit
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory pex
	$(MAKE) --no-print-directory buses_check
	tclsh benches/calibrate.tcl build/cpu_calibration.time
	$(TIMED) build/cpu_tank.time signoff run signoff/tank.toml
	$(TIMED) build/cpu_pll.time signoff run $(CONFIG)
	tclsh benches/budget.tcl signoff/pending build/cpu_calibration.time build/cpu_tank.time build/cpu_pll.time

clean:
	rm -rf build
