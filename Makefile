PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

JOBS ?= 2
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models

BLOCKS := input_pair
DESIGNS := $(BLOCKS:%=design/%.toml)

.PHONY: all install tables proof-bias proof-gbw proof-noise proof-settling proof-design optimise check-design plots netlists update-netlists layout signoff signoff-input_pair signoff-sc_integrator test clean

all: install tables netlists layout proof-bias proof-gbw proof-noise proof-settling check-design proof-design signoff

# INSTALL
install: build/.installed

build/.installed: pyproject.toml
	$(PYTHON) -m pip install -q -e ".[test]"
	@command -v signoff >/dev/null || { echo "signoff is not on PATH; the project needs it for sign-off" >&2; exit 1; }
	mkdir -p build && touch $@

# TABLES
PASSIVE_MODELS := $(MODELS)/capacitors_mod.lib $(MODELS)/resistors_mod.lib $(MODELS)/cornerCAP.lib $(MODELS)/cornerRES.lib

tables: build/tables/.built build/tables/passives.npz

# A failed build leaves the stamp old, so make runs it again.
build/tables/.built: siegm/tables.py $(MODELS)/cornerMOSlv.lib $(MODELS)/sg13g2_moslv_mod.lib $(MODELS)/sg13g2_moslv_parm.lib
	$(PYTHON) -m siegm.tables --jobs $(JOBS) -o build/tables
	touch $@

# The table is replaced only after every corner has run and fitted.
build/tables/passives.npz: siegm/passives.py $(PASSIVE_MODELS)
	$(PYTHON) -m siegm.passives --jobs $(JOBS) -o build/tables

proof-bias: tables
	$(PYTHON) -m siegm.proof bias

proof-gbw: tables
	$(PYTHON) -m siegm.proof gbw

proof-noise: tables
	$(PYTHON) -m siegm.proof noise --jobs $(JOBS)

proof-settling: tables
	$(PYTHON) -m siegm.proof settling --jobs $(JOBS)

proof-design: tables
	$(PYTHON) -m siegm.proof design --jobs $(JOBS)

# OPTIMISER
# design/miller_ota.toml is generated and committed; `make optimise` renews
# it, and CI checks that the same command still gives it.
optimise: tables
	$(PYTHON) -m siegm.optimise

check-design: tables
	$(PYTHON) -m siegm.optimise --compare

plots: tables
	$(PYTHON) -m pip install -q -e ".[plots]"
	$(PYTHON) -m siegm.plots -o build/plots

# NETLISTS
netlists: $(BLOCKS:%=build/cells/%.spice)

# The committed netlists are renewed only on request, so that signoff's
# rebuilt check still sees a design file that moved without them.
update-netlists: netlists
	@for b in $(BLOCKS); do cmp -s build/cells/$$b.spice cells/$$b.spice || { cp build/cells/$$b.spice cells/$$b.spice; echo "updated cells/$$b.spice"; }; done

build/cells/%.spice: design/%.toml siegm/templates/%.spice.j2 siegm/netlist.py siegm/design.py
	@mkdir -p $(@D)
	$(PYTHON) -m siegm.netlist $< -o $@

# LAYOUT
layout: build/gds/input_pair.gds

build/gds/input_pair_devices.gds: design/input_pair.toml siegm/layout/pcells.py siegm/layout/plan.py siegm/design.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_PATH) PYTHONPATH=$(CURDIR) $(PYTHON_EXE) -m siegm.layout.pcells $< $@

build/gds/input_pair.gds: design/input_pair.toml build/gds/input_pair_devices.gds siegm/layout/input_pair.py siegm/layout/plan.py
	$(PYTHON) -m siegm.layout.input_pair $< build/gds/input_pair_devices.gds $@

# SIGN-OFF
signoff: signoff-input_pair signoff-sc_integrator

signoff-input_pair: netlists layout
	signoff run signoff/input_pair.toml

signoff-sc_integrator: netlists
	signoff run signoff/sc_integrator.toml

# TESTS
test: build/.installed tables netlists
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
