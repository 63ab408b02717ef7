CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
VENV := build/venv
PYTEST_VERSION := 8.3.4
KLAYOUT_VERSION := 0.30.8
NUMPY_VERSION := 2.1.3
SCIPY_VERSION := 1.14.1

.PHONY: all build zap signoff test check pending plots layout merged model rules geometry overlap generated agreement crossings stack sensitivity clean

LEAVES := diode_up diode_down rc_detector clamp_driver rail_clamp
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

all: check

# TOOLS AND NETLISTS
build:
	@for tool in ngspice magic openvaf signoff python3 patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@for config in $(CONFIGS); do signoff validate $$config || exit 1; done

# LAYOUT
# Each script draws one cell from the kit's generators and writes build/layout/CELL.gds itself.
layout: $(LEAVES:%=build/layout/%.gds) build/layout/rx_core.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 \
	  || { tail -n 20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -n 20 build/layout/$*.log; exit 1; }

# The top cell reads the drawn leaves.
build/layout/rx_core.gds: layout/rx_core.tcl $(LEAVES:%=build/layout/%.gds)

# MERGED EXTRACTION
# signoff extracts each drawn leaf flat, one device per finger; the merge keeps every capacitor and
# joins parallel fingers into one kit device with m, which the HBM benches need to run in seconds.
merged: $(LEAVES:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds scripts/merge_fingers.py cells/%.spice
	@mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.log 2>&1 || { cat build/merged/$*.log; exit 1; }
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

# VERILOG-A MODEL
# OpenVAF compiles each block of the model into an OSDI library that ngspice loads.
MODELS := esd_diode esd_clamp esd_trigger

model: $(MODELS:%=build/model/%.osdi)

build/model/%.osdi: models/%.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/$*.log 2>&1 || { cat build/model/$*.log; exit 1; }

# OWN LAYOUT CHECKS
# LU.b, wide-metal spacing and the guard-ring distance on every drawn cell.
rules: layout $(VENV)/bin/pytest
	@status=0; for cell in $(LEAVES) rx_core; do \
	  guard=""; case $$cell in diode_down|rx_core) guard="--guard diode_down:15";; esac; \
	  $(VENV)/bin/python scripts/layout_rules.py build/layout/$$cell.gds $$guard || status=1; \
	done; exit $$status

# GENERATED INCLUDES
# make geometry and make overlap rewrite the committed includes from the drawn cells; make generated
# writes fresh ones into build/ and fails if they differ from the committed ones.
geometry: build/layout/rx_core.gds $(VENV)/bin/pytest
	$(VENV)/bin/python scripts/geometry.py build/layout/rx_core.gds --core --spice cells/rx_pad_geometry.spice

overlap: build/layout/diode_up.gds build/layout/diode_down.gds $(VENV)/bin/pytest
	$(VENV)/bin/python scripts/overlap_adder.py build/layout/diode_up.gds build/layout/diode_down.gds cells/pad_overlap.spice

generated: layout $(VENV)/bin/pytest
	@mkdir -p build/generated
	$(VENV)/bin/python scripts/geometry.py build/layout/rx_core.gds --core --spice build/generated/rx_pad_geometry.spice
	$(VENV)/bin/python scripts/overlap_adder.py build/layout/diode_up.gds build/layout/diode_down.gds build/generated/pad_overlap.spice
	diff -u cells/rx_pad_geometry.spice build/generated/rx_pad_geometry.spice
	diff -u cells/pad_overlap.spice build/generated/pad_overlap.spice

# PAD CAPACITANCE AGREEMENT
# rx_core's extracted PAD capacitance against the diodes' own, the overlap adders and the outside metal.
agreement: signoff
	python3 scripts/pad_cap_agreement.py --core build/signoff/rx_core/spec/values.csv \
	  --core-row core_pad_capacitance --up build/signoff/diode_up/spec/values.csv \
	  --down build/signoff/diode_down/spec/values.csv --overlap cells/pad_overlap.spice \
	  --geometry cells/rx_pad_geometry.spice

# MAIN JOB: 2 KV ZAPS AT TT
zap: build merged
	signoff sim signoff/rx_pad.toml hbm_ps --corner tt
	signoff sim signoff/rx_pad.toml hbm_nd --corner tt

# SIGN-OFF, EVERY CONFIGURATION
signoff: build layout merged model $(VENV)/bin/pytest
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

# CROSSINGS (not part of check)
# Writes doc/crossings.md from the run's table, misses included.
crossings: build merged
	@mkdir -p build
	signoff run sweeps/crossings.toml | tee build/crossings.signoff.log || true
	python3 scripts/crossings_doc.py sweeps/crossings.toml build/signoff/crossings/spec/values.csv build/crossings.signoff.log > build/crossings.md && mv build/crossings.md doc/crossings.md

# ZAP STACK AT SS_HOT (not part of check)
# make stack prints both 2 kV stacks term by term at the pad's peak; make sensitivity prints both peaks
# with the junction branch's high-current excess 20 % lower and higher.
stack: build merged $(VENV)/bin/pytest
	$(VENV)/bin/python scripts/zap_stack.py stack

sensitivity: build merged $(VENV)/bin/pytest
	$(VENV)/bin/python scripts/zap_stack.py sensitivity

# OWN TESTS
$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest==$(PYTEST_VERSION) klayout==$(KLAYOUT_VERSION) \
	  numpy==$(NUMPY_VERSION) scipy==$(SCIPY_VERSION)

test: $(VENV)/bin/pytest
	$(VENV)/bin/pytest -q tests

# PLOTS FOR THE DOCUMENTS (not part of check)
build/plotvenv/bin/python:
	python3 -m venv build/plotvenv
	build/plotvenv/bin/pip install --quiet matplotlib==3.9.2

plots: build merged build/plotvenv/bin/python build/layout/rx_core.gds $(VENV)/bin/pytest
	build/plotvenv/bin/python scripts/plot_curves.py
	$(VENV)/bin/python scripts/plot_layout.py build/layout/rx_core.gds doc/plots/rx_core.png

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: build layout rules generated signoff agreement test pending

clean:
	rm -rf build
