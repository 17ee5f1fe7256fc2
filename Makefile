PYTHON ?= python3
CONFIG := signoff/gwasd2.toml
VIN ?= 0.1
MODE ?= 0

.PHONY: all build run test signoff lock clean

all: build

build:
	$(PYTHON) -m compileall -q measure

run:
	signoff sim $(CONFIG) modulator --corner tt --at vin=$(VIN) --at mode=$(MODE)
	@echo "bitstream, cycles 1 to 256:"
	@cat build/signoff/gwasd2.sim.modulator/spec/modulator/tt/*/bitstream.txt 2>/dev/null || cat build/signoff/gwasd2.sim.modulator/spec/modulator/tt/bitstream.txt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
