PYTHON ?= python3
CONFIG := signoff/bucbal.toml
TYPICAL := tt_5v00_27c
LOGIC_LIBS := build/logic/bucbal_logic_cosim.so
LOGIC_CORE := rtl/bucbal_logic.sv rtl/bucbal_sequencer.sv rtl/bucbal_sync.sv

.PHONY: all logic tables test signoff signoff_core check channel layout layout_png mismatch corners terms clean \
	logic_bench reset_test flow model montecarlo pad_doubling datasheet_plots

all: logic

# Python packages the project imports
build/deps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

logic: $(LOGIC_LIBS)

# gm/ID tables (committed; remade only on request)
tables:
	$(PYTHON) -m bucbal.gmid

test: logic build/deps.stamp
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	signoff run $(CONFIG)

signoff_core: layout
	signoff run signoff/bucbal_core.toml

# the README's test command; the core's configuration and the tests run beside the channel's
check: logic layout build/deps.stamp
	$(MAKE) -j3 --output-sync=target test signoff_core signoff

# drawn core; the GDS is built, never committed
layout: build/deps.stamp
	$(PYTHON) layout/bucbal_core.py --out build/gds/bucbal_core.gds

# picture of the core through KLayout's own view
layout_png:
	$(PYTHON) layout/bucbal_core.py --out build/gds/bucbal_core.gds --png doc/core_layout.png

# one channel run at typical, with a plot of the pulse and the calibration
channel: logic layout
	signoff sim $(CONFIG) channel --corner $(TYPICAL)
	$(PYTHON) -m bucbal.plots channel build/signoff/bucbal.sim.channel/spec/channel/$(TYPICAL)/waveforms.txt doc/channel_typical.png

# outside CI: the calibrated channel in five mismatch samples at fast
mismatch: logic layout
	signoff sim studies/bucbal_mismatch.toml channel --corner ff_5v50_70c -j 5

# outside CI: each block's shortest bench at the crossings of the specification's ranges
corners: logic layout
	signoff run studies/bucbal_crossings.toml

# outside CI: each term of the untrimmed full-scale charge, block level at the three corners
terms: layout
	$(PYTHON) -m bucbal.terms

# the logic's own bench, its reset test and its flow
logic_bench:
	bash bench/logic/run_logic.sh

reset_test:
	bash bench/logic/run_reset.sh

flow:
	bash flow/run_flow.sh

# the charge model at typical, with its comparison against a fixed-trim pulse on transistors
model: layout
	signoff sim $(CONFIG) model --corner $(TYPICAL)

# outside CI: 1,000 model samples at 4.5 V, their distribution and histogram
montecarlo: layout
	signoff sim studies/bucbal_montecarlo.toml montecarlo --corner $(TYPICAL) --at vdd=4.5
	cp build/signoff/bucbal_montecarlo.sim.montecarlo/spec/montecarlo/$(TYPICAL)_vdd_4.5/distribution.txt build/montecarlo.txt
	$(PYTHON) -m bucbal.plots montecarlo build/montecarlo.txt doc/model_montecarlo.png --run "make montecarlo, commit $$(git rev-parse --short HEAD)"

# outside CI: the model and the transistors with each pad at 2 pF (design review R7)
pad_doubling: layout
	signoff sim studies/bucbal_pad.toml pad_doubling --corner $(TYPICAL)

# the datasheet's charge-against-code plot, from the values of the last `make check`
datasheet_plots:
	$(PYTHON) -m bucbal.plots codes build/signoff/bucbal/spec/values.csv doc/charge_vs_code.png --run "make check, commit $$(git rev-parse --short HEAD)"

# vlnggen names its output after the first .v argument; with .sv alone it writes a hidden ".so",
# so each wrapper is built in a folder of its own
build/logic/%.so: rtl/%.sv $(LOGIC_CORE)
	rm -rf build/logic/$* && mkdir -p build/logic/$*
	cd build/logic/$* && ngspice vlnggen -- --top-module $* ../../../rtl/$*.sv \
		$(addprefix ../../../,$(LOGIC_CORE))
	mv build/logic/$*/.so $@

clean:
	rm -rf build
