PYTHON ?= python3
CONFIG := signoff/bucbal.toml
TYPICAL := tt_5v00_27c
LOGIC_LIB := build/logic/bucbal_logic_cosim.so
RTL := $(wildcard rtl/*.sv)

.PHONY: all logic tables test signoff signoff_core check channel layout layout_png clean

all: logic

logic: $(LOGIC_LIB)

# gm/ID tables (committed; remade only on request)
tables:
	$(PYTHON) -m bucbal.gmid

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	signoff run $(CONFIG)

signoff_core: layout
	signoff run signoff/bucbal_core.toml

# the README's test command
check: test signoff_core signoff

# drawn core; the GDS is built, never committed
layout:
	$(PYTHON) layout/bucbal_core.py --out build/gds/bucbal_core.gds

# picture of the core through KLayout's own view
layout_png:
	$(PYTHON) layout/bucbal_core.py --out build/gds/bucbal_core.gds --png doc/core_layout.png

# one channel run at typical, with a plot of the pulse and the calibration
channel: logic layout
	signoff sim $(CONFIG) channel --corner $(TYPICAL)
	$(PYTHON) -m bucbal.plots channel build/signoff/bucbal.sim.channel/spec/channel/$(TYPICAL)/waveforms.txt doc/channel_typical.png

# vlnggen names its output after the first .v argument; with .sv alone it writes a hidden ".so"
$(LOGIC_LIB): $(RTL)
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- --top-module bucbal_logic_cosim ../../rtl/bucbal_logic_cosim.sv \
		../../rtl/bucbal_logic.sv ../../rtl/bucbal_sequencer.sv ../../rtl/bucbal_sync.sv
	mv build/logic/.so $@

clean:
	rm -rf build
