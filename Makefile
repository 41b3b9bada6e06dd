# Receive lane: make check runs what CI runs.

PYTHON ?= python3
CONFIG := signoff/rxlane.toml
DRAWN := signoff/summer.toml signoff/slicer.toml signoff/tap_dac.toml signoff/delay_cell.toml
GDS := build/gds/summer.gds
SLICER_GDS := build/gds/slicer.gds
TAP_GDS := build/gds/tap_dac.gds
DELAY_GDS := build/gds/delay_cell.gds

PACKAGES := numpy scipy scikit-rf matplotlib pytest cocotb gdstk klayout
SETUP := build/setup.done

.PHONY: check setup sources test signoff lane lane-long lane-short blocks channel tables phase-sweep line-pulse line-lag firmware crossed-corners rtl reset-test rtl-selftest layout layout-plot flow flow-plot clean

# Once the sources are built, the pytest suite and the drawn blocks' sign-off runs go one after another
# beside the lane's sign-off run, each side on its own share of the cores.
check: sources
	$(MAKE) --no-print-directory signoff

# Python packages that the benches, the model and the tests import
setup: $(SETUP)

$(SETUP):
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# Firmware, logic and the drawn blocks' layouts built from source, with the logic's lint, synthesis and Icarus checks
sources: firmware rtl reset-test rtl-selftest layout

test: $(SETUP) firmware
	$(PYTHON) -m pytest -q

# Whole sign-off runs. signoff runs its benches and corners side by side on the cores that -j gives it,
# so the drawn blocks' chain (pytest, then each drawn block's configuration) takes DRAWN_CORES and the
# lane's run the rest, and the machine never carries more runs than it has cores. With the drawn delay
# cell's three corners the chain on one core takes about as long as the lane's run on seven, so from six
# cores on it takes two. Its log is printed once it ends. Only SIGNOFF PASS is signed off.
CORES ?= $(shell nproc)
DRAWN_CORES ?= $(if $(filter 1 2 3 4 5,$(CORES)),1,2)
DRAWN_LOG := build/signoff/drawn_and_pytest.log

signoff: $(SETUP) firmware layout
	@test "$(CORES)" -ge 2 2>/dev/null && test "$(DRAWN_CORES)" -ge 1 && test "$(DRAWN_CORES)" -lt "$(CORES)" || \
	  { echo "signoff: CORES=$(CORES) and DRAWN_CORES=$(DRAWN_CORES) leave no core for the lane's run (at least 2 cores needed)" >&2; exit 2; }
	signoff lock
	mkdir -p build/signoff
	echo "--- pytest and the drawn blocks on $(DRAWN_CORES) of $(CORES) cores (log printed when they end), the lane on $$(( $(CORES) - $(DRAWN_CORES) ))"
	( status=0; $(PYTHON) -m pytest -q || status=1; \
	  for config in $(DRAWN); do signoff run $$config -j $(DRAWN_CORES) || status=1; done; exit $$status ) \
	  > $(DRAWN_LOG) 2>&1 & drawn_pid=$$!; \
	  signoff run $(CONFIG) -j $$(( $(CORES) - $(DRAWN_CORES) )); lane=$$?; \
	  wait $$drawn_pid; drawn=$$?; \
	  echo "--- pytest and the drawn blocks' sign-off runs ($(DRAWN_LOG))"; cat $(DRAWN_LOG); \
	  echo "--- signoff/pending"; cat signoff/pending; test $$drawn -eq 0 && test $$lane -eq 0

# Typical lane through signoff, with the TIA eye plot
lane: $(SETUP) firmware layout
	RXLANE_PLOTS=$(CURDIR)/doc/plots signoff sim $(CONFIG) lane --corner tt

# The lane over the 18 dB channel, and in the short-channel mode over the 6 dB trace, both at typical
lane-long: $(SETUP) firmware layout
	signoff sim $(CONFIG) lane_long --corner tt

lane-short: $(SETUP) firmware layout
	signoff sim $(CONFIG) lane_short --corner tt

blocks: $(SETUP) firmware layout
	signoff sim $(CONFIG) blocks --corner tt

channel: $(SETUP)
	$(PYTHON) channel/fit_channel.py --plot doc/plots/channel_loss.png

tables: $(SETUP)
	$(PYTHON) sizing/gmid.py tt

# Lane phase against the model's pick, +-100 ps at typical; the result is recorded in doc/records/
phase-sweep: $(SETUP) firmware
	$(PYTHON) -m rxlane.phase_sweep tt doc/records/phase_sweep_tt.txt

# The delay line's pulse in place at its operating level against its AC, at the slow lane's trained codes
line-pulse: $(SETUP) firmware layout
	signoff sim $(CONFIG) lane --corner slow --out build/signoff/line_pulse
	$(PYTHON) -m rxlane.line_pulse build/signoff/line_pulse/spec/lane/slow

# The delay line's lag at its operating level against its own AC, every delay code, slow corner
line-lag: $(SETUP)
	$(PYTHON) -m rxlane.line_lag slow

# Summing node, slicer, tap DAC and delay cell layouts from their netlists and the kit's PCells; the GDS is never committed
layout: $(GDS) $(SLICER_GDS) $(TAP_GDS) $(DELAY_GDS)

$(GDS): layout/summer.py layout/kit.py rxlane/spice.py circuits/summer.spice circuits/gilbert.spice circuits/tia.spice $(SETUP)
	mkdir -p build/gds
	$(PYTHON) layout/summer.py $@

$(SLICER_GDS): layout/slicer.py layout/kit.py rxlane/spice.py circuits/slicer.spice $(SETUP)
	mkdir -p build/gds
	$(PYTHON) layout/slicer.py $@

$(TAP_GDS): layout/tap_dac.py layout/kit.py rxlane/spice.py circuits/tap_dac.spice $(SETUP)
	mkdir -p build/gds
	$(PYTHON) layout/tap_dac.py $@

$(DELAY_GDS): layout/delay_cell.py layout/kit.py rxlane/spice.py circuits/delay_cell.spice $(SETUP)
	mkdir -p build/gds
	$(PYTHON) layout/delay_cell.py $@

layout-plot: $(SETUP)
	$(PYTHON) layout/summer.py $(GDS) --plot doc/plots/summer_layout.png
	$(PYTHON) layout/slicer.py $(SLICER_GDS) --plot doc/plots/slicer_layout.png
	$(PYTHON) layout/tap_dac.py $(TAP_GDS) --plot doc/plots/tap_dac_layout.png
	$(PYTHON) layout/delay_cell.py $(DELAY_GDS) --plot doc/plots/delay_cell_layout.png

# Training firmware in its host program, which passes register accesses as lines on stdin and stdout
firmware: build/firmware/rxfw

build/firmware/rxfw: firmware/train.c firmware/host.c firmware/train.h
	mkdir -p build/firmware
	gcc -std=c11 -O2 -Wall -Werror -o $@ firmware/train.c firmware/host.c

# Block benches once at four crossings of process, supply, temperature and passives, recorded in doc/records/
crossed-corners: $(SETUP)
	$(PYTHON) -m rxlane.crossed slow_cold fast_hot_low slow_passives_fast fast_passives_slow

# The register map package goes first, as the tools read the files in order.
RTL := rtl/rx_map_pkg.sv $(filter-out rtl/rx_map_pkg.sv,$(wildcard rtl/*.sv))

# Lint and generic synthesis of the lane's logic, with the Yosys log in build/rtl/
rtl:
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module rx_digital $(RTL)
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL) --top rx_digital; synth -top rx_digital; stat"
	grep -E '^ +[0-9]+ cells$$' build/rtl/yosys.log | tail -1

# Icarus runs of the logic: no unknown output after reset, then the known-answer checks
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

reset-test:
	mkdir -p build/rtl
	$(IVERILOG) -I tests/logic -o build/rtl/reset_tb.vvp -s rx_digital_reset_tb $(RTL) tests/logic/rx_digital_reset_tb.sv
	vvp -n build/rtl/reset_tb.vvp > build/rtl/reset_test.log; status=$$?; cat build/rtl/reset_test.log; \
	  test $$status -eq 0 && grep -qx 'unknown_outputs = 0' build/rtl/reset_test.log

rtl-selftest:
	mkdir -p build/rtl
	$(IVERILOG) -I tests/logic -o build/rtl/selftest_tb.vvp -s rx_digital_selftest_tb $(RTL) tests/logic/rx_digital_selftest_tb.sv
	vvp -n build/rtl/selftest_tb.vvp > build/rtl/selftest.log; status=$$?; cat build/rtl/selftest.log; \
	  test $$status -eq 0 && grep -qx 'selftest_failures = 0' build/rtl/selftest.log

# Lane logic through the kit's ORFS flow to a routed block in build/flow/; python3 -m rxlane.flow --routed then times it
flow:
	flow/run.sh

FLOW_GDS := build/flow/results/ihp-sg13g2/rx_digital/base/6_final.gds

# Picture of the block that the last make flow routed
flow-plot: $(SETUP)
	$(PYTHON) flow/plot_routed.py $(FLOW_GDS) doc/plots/flow_routed.png --flow-home $(FLOW_HOME)

clean:
	rm -rf build
