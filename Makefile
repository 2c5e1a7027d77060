# ennis-tap

PYTHON ?= python3
CORNER ?= tt

.PHONY: all install tables wire_loads channel lane eye model blocks crossings test signoff clean

all: lane

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

tables:
	$(PYTHON) sizing/build_tables.py

wire_loads:
	$(PYTHON) sizing/wire_loads.py

channel:
	$(PYTHON) channel/build_channel.py
	$(PYTHON) channel/channel_bench.py --plot doc/channel_loss.png

# Keep the lane's solver options the same as those of the lane and lane_wl2 commands in signoff/ennis.toml
LANE_OPTIONS ?= --method trap --max-step 2.5 --reltol 5e-3 --vntol 1e-4 --abstol 1e-9

lane: install
	$(PYTHON) bench/lane.py lane --corner $(CORNER) $(LANE_OPTIONS) $(if $(NETLIST),--netlist $(NETLIST))

eye:
	$(PYTHON) bench/lane.py lane --corner tt $(LANE_OPTIONS) --plot doc/lane_eye_tt.png $(if $(NETLIST),--netlist $(NETLIST))

# Run the lane as signed off and again at 1 ps and reltol 1e-3 at each corner; every corner runs, and any miss fails
.PHONY: lane_accuracy
ACCURACY_CORNERS ?= tt ss ff
lane_accuracy: install
	status=0; for corner in $(ACCURACY_CORNERS); do \
	$(PYTHON) bench/lane.py accuracy --corner $$corner $(LANE_OPTIONS) $(if $(NETLIST),--netlist $(NETLIST)) || status=1; \
	done; exit $$status

# LARGE_SIGNAL=1 takes the lane's large-signal case and fits the pulse at every ramp point
model:
	$(PYTHON) bench/model_bench.py --corner $(CORNER) $(if $(NETLIST),--netlist $(NETLIST)) $(if $(LARGE_SIGNAL),--large-signal)

blocks:
	for deck in bench/decks/*.sp; do $(PYTHON) bench/run_deck.py $$deck --corner $(CORNER) || exit 1; done

crossings:
	for corner in ss_cold ff_hot_low ss_fast_rc ff_slow_rc; do $(MAKE) blocks CORNER=$$corner || exit 1; done

test: install lint
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	$(MAKE) signoff

# Run both configurations side by side, so the block decks fill the cores
# that the main run leaves idle; each run's output is printed whole
signoff:
	mkdir -p build
	signoff run signoff/blocks.toml > build/signoff_blocks.log 2>&1 & blocks=$$!; \
	signoff run signoff/ennis.toml; ennis=$$?; \
	wait $$blocks; crossing=$$?; \
	echo "signoff/blocks.toml:"; cat build/signoff_blocks.log; \
	test $$ennis -eq 0 && test $$crossing -eq 0

clean:
	rm -rf build

.PHONY: lint synth logic flow layout

lint:
	verilator --lint-only -Wall --top-module rx_top rtl/*.sv
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/rx_top.vvp rtl/*.sv

synth:
	$(PYTHON) bench/logic_bench.py synth

logic:
	$(PYTHON) bench/logic_bench.py run

flow:
	$(PYTHON) flow/flow.py

layout:
	$(PYTHON_EXE) flow/layout_png.py build/flow/results/asap7/rx_top/base/6_final.gds doc/layout.png
