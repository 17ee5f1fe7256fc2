PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/gwasd2.toml
VIN ?= 0.1
MODE ?= 0
CHOP ?= 0
SIM := build/signoff/gwasd2.sim.modulator/spec/modulator

.PHONY: all setup build layout merged rtl wiring crossings cost-study offset-sources flow run test signoff lock clean decimator model bits results plots cost

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: build

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore --disable-pip-version-check -r requirements.txt

build: setup layout merged rtl
	$(PYTHON) -m compileall -q measure

layout:
	mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/gwasd2.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	test -s build/layout/gwasd2_integrator1.gds -a -s build/layout/gwasd2_ota1.gds -a -s build/layout/gwasd2_integrator1.lef

# the decimator for the modulator deck's d_cosim instance
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/gwasd2_sinc3.vvp rtl/gwasd2_sinc3.sv

# magic's extraction of the drawn cells with the parallel fingers of each device merged, which both
# configurations simulate; their [vars] are emptied here so that signoff extract writes magic's own
DRAWN := gwasd2_integrator1 gwasd2_ota1
merged: layout
	rm -rf build/merged build/extracted
	signoff extract $(foreach cell,$(DRAWN),-D merged_$(cell:gwasd2_%=%)=) signoff/gwasd2_integrator1.toml $(DRAWN)
	for cell in $(DRAWN); do $(PYTHON) -m layout.merge_fingers build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

wiring: merged
	$(PYTHON) -m measure.core_wiring

doc/core_layout.png: layout
	$(PYTHON_EXE) doc/render_core.py build/layout/gwasd2_integrator1.gds $@

# the run is named by hand, as in make results COMMIT=15ae4b1 DATE=2026-12-23 WALL="31 min 6 s"
results:
	$(PYTHON) doc/results.py --commit "$(COMMIT)" --date "$(DATE)" --wall "$(WALL)"

# the README's cost table, from the same run, as in make cost COMMIT=8b2e18c WALL="43 min 52 s"
cost:
	$(PYTHON) doc/cost.py --commit "$(COMMIT)" --wall "$(WALL)"

plots: setup
	$(PYTHON) doc/plots.py build/signoff/gwasd2

crossings: build
	$(PYTHON) crossings/crossings.py

# merged fingers and solver settings on the loop opened at the dac gates, outside CI
cost-study: build
	$(PYTHON) -m study.cost

# each device group's share of the offset variance at tt on the extracted core, outside CI
offset-sources: build
	$(PYTHON) -m study.offset_sources

flow:
	rm -rf build/flow
	flow/run.sh build/flow

# one whole-modulator transient took 5 to 7 minutes at tt on one core of this machine
run: build
	@echo "make run: the whole modulator on transistors at tt, $(VIN) V DC in mode $(if $(filter 1,$(MODE)),H,L)$(if $(filter 1,$(CHOP)), with OTA1 chopped,), 256 cycles after reset"
	@echo "make run: one ngspice transient of about 5 to 7 minutes, silent until it ends"
	signoff sim $(CONFIG) modulator --corner tt --at vin=$(VIN) --at mode=$(MODE) --at chop=$(CHOP)
	@echo "bitstream, cycles 1 to 256:"
	@cat $(SIM)/tt_*/bitstream.txt

decimator: setup
	$(PYTHON) -m measure.decimator_bench --out build/decimator

model: build
	signoff sim $(CONFIG) model --corner tt --out build/model

bits: build
	signoff sim $(CONFIG) model --corner tt --out build/bits
	$(PYTHON) -m model.bits build/bits/spec/model/tt/model_params.json

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
