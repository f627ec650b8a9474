# nisdq: lane first, then the rest
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/nisdq.toml
# Sign-off runs five bench runs at once, in the order of the specification's
# rows, so the three lanes start together and the write and zq benches run
# beside them. Each lane holds two cores for its two decks once its blocks
# are done. The decks kept the cores busy for about 83 % of the spec check
# with four at once (clean-clone CI run of 793ba6d) and 90 % with five
# (d9b347a).
SIGNOFF_JOBS ?= 5
# the short tests run on as many processes as the machine has cores
TEST_JOBS ?= auto

.PHONY: lane dfe write model logic flow reset-test corners gate-sweep launch-window deskew-glitch lane-compare charge-return wires-curve ibis ibis-plot dfe-eyes deps build test pending signoff check plots clean

lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the lane's decks beside the full decks (every deskew cell transistors, every
# source a PWL) at tt, ss and ff side by side, for the datasheet's comparison
lane-compare: build
	mkdir -p build/compare
	pids=""; for c in tt ss ff; do \
	  $(PYTHON) bench/lane.py lane --compare --corner $$c --folder build/compare/$$c \
	    > build/compare/$$c.out 2> build/compare/$$c.log & pids="$$pids $$!"; done; \
	status=0; for p in $$pids; do wait $$p || status=1; done; \
	cat build/compare/*/compare.txt; exit $$status

# the DFE lane runs at ss alone, as its rows are judged there
dfe: build
	signoff sim $(CONFIG) dfe --corner ss

write: build
	signoff sim $(CONFIG) write --corner $(CORNER)

model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

logic: deps
	signoff sim $(CONFIG) logic --corner tt

# the logic through the kit's stock flow, and the routed layout drawn for the datasheet
flow:
	$(PYTHON) flow/bench.py --folder build/flow
	flow/run.sh build/flow gds
	$${PYTHON_EXE:?PYTHON_EXE with the klayout module} flow/draw.py build/flow/results/asap7/nisdq_logic/base/6_final.def doc/logic_layout.png

# block parameters of every corner for the logic bench, from transistor runs
corners: build
	for corner in tt ss ff; do \
	  $(PYTHON) bench/corner.py --corner $$corner --folder build/corners/$$corner --out model/corners/$$corner.json || exit 1; \
	done

# the gate over 500 ps of channel delay at ss
gate-sweep: build
	$(PYTHON) bench/gates.py sweep --corner ss --folder build/gate_sweep

# gate_open and tx_data launched 200 to 800 ps after the tx_clk rise, to failure at both ends, at ss, tt and ff
launch-window: build
	for corner in ss tt ff; do \
	  $(PYTHON) bench/gates.py window --corner $$corner --folder build/launch_window/$$corner \
	    > build/launch_window_$$corner.txt & \
	done; \
	wait; \
	for corner in ss tt ff; do \
	  echo "# $$corner"; grep -E "^(early|late)_(fail|pass)_ps" build/launch_window_$$corner.txt || exit 1; \
	done

# deskew codes moved under a leaf pulse and while the leaf idles, at ss unless CORNER is given
deskew-glitch: GLITCH_CORNER = $(if $(filter file,$(origin CORNER)),ss,$(CORNER))
deskew-glitch: build
	$(PYTHON) bench/deskew.py --glitch --corner $(GLITCH_CORNER) --folder build/deskew_glitch/$(GLITCH_CORNER)

# in-lane threshold of the far slicers with the charge return on and off, five corners
charge-return: build
	$(PYTHON) bench/charge_return.py --folder build/charge_return

# the delay line's code-to-delay curves at ss and ff, wire=1 and 2, with and without unit wires
wires-curve: build
	$(PYTHON) bench/wires.py --curve doc/delay_line_wires.png --folder build/wires_curve

# IBIS tables for every ZQ code at tt, ss and ff, and the calibrated file, from transistor runs
ibis: build
	$(PYTHON) ibis/generate.py --folder build/ibis
	$(PYTHON) ibis/generate.py --plot doc/ibis_vt.png

# the V-t plot from the committed tables alone
ibis-plot: deps
	$(PYTHON) ibis/generate.py --plot doc/ibis_vt.png

# the long channel's eyes with the DFE off and on, from the committed tt block parameters
dfe-eyes: deps
	$(PYTHON) model/eye.py model/corners/tt.json --dfe --dfe-plot doc/dfe_eyes.png \
	  --run "block parameters of model/corners/tt.json, ODT 48 ohm"

reset-test:
	$(PYTHON) tb/run.py --reset-only

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: deps build/channel.sp

build/channel.sp: model/channel.py
	mkdir -p build
	$(PYTHON) model/channel.py --spice $@

test: build
	$(PYTHON) -m pytest -q -n $(TEST_JOBS) tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: build
	signoff run $(CONFIG) -j $(SIGNOFF_JOBS)

check: test pending signoff

plots: build
	$(PYTHON) model/channel.py --plot doc/channel_loss.png
	$(PYTHON) bench/model.py --corner ss --folder build/plots/ss
	cp build/plots/ss/bathtub_ss.png doc/bathtub_ss.png
	$(PYTHON) model/training_map.py build/plots/ss/params.json build/plots/ss/codes.json --out doc/training_map_ss.png

clean:
	rm -rf build
