# nisdq: lane first, then the rest
PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/nisdq.toml

.PHONY: lane write logic reset-test deps build test pending signoff check plots clean

lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

write: build
	signoff sim $(CONFIG) write --corner $(CORNER)

logic: deps
	signoff sim $(CONFIG) logic --corner tt

reset-test:
	$(PYTHON) tb/run.py --reset-only

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: deps build/channel.sp

build/channel.sp: model/channel.py
	mkdir -p build
	$(PYTHON) model/channel.py --spice $@

test: build
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: build
	signoff run $(CONFIG)

check: test pending signoff

plots:
	$(PYTHON) model/channel.py --plot doc/channel_loss.png

clean:
	rm -rf build
