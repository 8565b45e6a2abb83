# 2.4 GHz ADC clock PLL on SKY130

CORNER ?= tt
CONFIG := signoff/pll.toml
PYTEST := python3 -m pytest -q -p no:cacheprovider

.PHONY: all lock tune unit signoff test behavioural pending clean

all: test

# closed loop on transistors at one corner, with its figures
lock:
	signoff sim $(CONFIG) loop --corner $(CORNER)

tune:
	signoff sim $(CONFIG) vco_tune --corner $(CORNER)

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
