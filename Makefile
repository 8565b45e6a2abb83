# 2.4 GHz ADC clock PLL on SKY130

CORNER ?= tt
CONFIG := signoff/pll.toml
PYTEST := python3 -m pytest -q -p no:cacheprovider

BLOCKS := bias wincmp pump pfd pfd_pump_lpf divider buffer
SWAPS := step1_lpf step2_pfd step3_pump step4_divider

.PHONY: all lock tune fm blocks swaps unit signoff test behavioural pending clean model fit logic rtl reset replica

all: test

# closed loop on transistors at one corner, with its figures
lock:
	signoff sim $(CONFIG) loop --corner $(CORNER)

tune:
	signoff sim $(CONFIG) vco_tune --corner $(CORNER)

# block measurements, fit, cold starts, loop analysis and temperature ramps on the model
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# block measurements and fitted model parameters alone
fit:
	signoff sim $(CONFIG) model_blocks --corner $(CORNER)

# controller: cold start and failing calibration around the model at tt, and the RTL cases
logic:
	signoff sim $(CONFIG) logic --corner tt

# RTL cases alone, and the reset test
rtl:
	signoff sim $(CONFIG) logic_rtl --corner tt

reset:
	signoff sim $(CONFIG) logic_reset --corner tt

# loop margin of the pump's replica buffer
replica:
	signoff sim $(CONFIG) pump_replica --corner $(CORNER)

# vctrl to frequency response of the oscillator at loop frequencies
fm:
	signoff sim $(CONFIG) vco_fm --corner $(CORNER)

# every block bench at one corner
blocks:
	for block in $(BLOCKS); do signoff sim $(CONFIG) block_$$block --corner $(CORNER) || exit 1; done

# the loop with blocks swapped for transistors one at a time
swaps:
	for step in $(SWAPS); do signoff sim $(CONFIG) swap_$$step --corner $(CORNER) || exit 1; done

# behavioural loop with the planned filter, no kit models
behavioural:
	mkdir -p build/behavioural
	cd build/behavioural && ngspice -b ../../benches/loop_behavioural.sp > loop.log 2>&1
	cd build/behavioural && PYTHONPATH=../.. python3 -m meas.lock edges.txt levels.txt

unit:
	$(PYTEST) tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# what CI runs
test: unit
	$(MAKE) --no-print-directory pending
	signoff run $(CONFIG)

clean:
	rm -rf build
