PYTHON ?= python3
CONFIG := signoff/gwasd2.toml
VIN ?= 0.1
MODE ?= 0
SIM := build/signoff/gwasd2.sim.modulator/spec/modulator

.PHONY: all setup build run test signoff lock clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore --disable-pip-version-check -r requirements.txt

build: setup
	$(PYTHON) -m compileall -q measure

run: build
	signoff sim $(CONFIG) modulator --corner tt --at vin=$(VIN) --at mode=$(MODE)
	@echo "bitstream, cycles 1 to 256:"
	@cat $(SIM)/tt_*/bitstream.txt

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
