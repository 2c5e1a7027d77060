# ennis-tap

PYTHON ?= python3
CORNER ?= tt

.PHONY: all install tables channel lane lane-behavioural eye model blocks test clean

all: lane

install:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

tables:
	$(PYTHON) sizing/build_tables.py

channel:
	$(PYTHON) channel/build_channel.py
	$(PYTHON) channel/channel_bench.py --plot doc/channel_loss.png

lane: install
	$(PYTHON) model/lane.py lane --corner $(CORNER)

lane-behavioural:
	$(PYTHON) model/lane.py lane --corner tt --behavioural

eye:
	$(PYTHON) model/lane.py lane --corner tt --plot doc/lane_eye_tt.png

model:
	$(PYTHON) model/lane.py model --corner $(CORNER)

blocks:
	for deck in bench/*.sp; do $(PYTHON) bench/run_deck.py $$deck --corner $(CORNER) || exit 1; done

test: install
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/ennis.toml

clean:
	rm -rf build
