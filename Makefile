# Sampling-clock PLL

PYTHON ?= python3
CORNER ?= tt

.PHONY: all kit setup test loop ring prescaler divider duty pump signoff plots clean

all: kit

kit: build/kit/sky130_fd_sc_hd.spice

build/kit/sky130_fd_sc_hd.spice: kit/cells.txt kit/extract.sh
	kit/extract.sh

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing
loop ring prescaler divider duty pump: kit
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

signoff: kit
	signoff run signoff/pll.toml

plots: kit
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
