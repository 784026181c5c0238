VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
XSCHEM ?= xschem
BUILD ?= build
JOBS ?= $(shell nproc)
CONFIGS = signoff/primitives.toml signoff/flash5.toml

COMPARATORS = comparator_lvt comparator_native comparator_bias
SCHEMATICS = $(COMPARATORS) comparator_plvt comparator_narrow comparator_wide
NETLISTS = $(COMPARATORS:%=$(BUILD)/spice/%.spice)

.PHONY: all layout primitives comparator netlists schematics check-layout signoff corners mc test clean

all: layout netlists

$(VENV)/.installed: requirements.txt pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

layout: $(VENV)/.installed
	$(PYTHON) -m spryflash.build all --out $(BUILD) --jobs $(JOBS)

primitives: $(VENV)/.installed
	$(PYTHON) -m spryflash.build primitives --out $(BUILD) --jobs $(JOBS)

comparator: $(VENV)/.installed
	$(PYTHON) -m spryflash.build comparator --out $(BUILD) --jobs $(JOBS)

# NETLISTS
# The signed-off netlists come from the committed schematics, so a schematic that
# has drifted from its generator fails LVS or the rebuilt check, not silently.
netlists: $(NETLISTS)

$(BUILD)/spice/%.spice: xschem/%.sch xschem/xschemrc $(wildcard xschem/symbols/*.sym)
	mkdir -p $(BUILD)/spice $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) $(XSCHEM) -n -s -q -x --rcfile xschem/xschemrc \
		--tcl 'set lvs_netlist 1; set top_subckt 1; set undo_type memory' \
		-o $(BUILD)/spice -N $*.spice $<
	test -s $@

schematics: layout
	mkdir -p xschem/symbols
	cp $(BUILD)/xschem/sf_*.sym xschem/symbols/
	cp $(SCHEMATICS:%=$(BUILD)/xschem/%.sch) xschem/

# SIGN-OFF
signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

corners: all
	signoff run signoff/flash5_corners.toml

# MONTE CARLO
mc: all
	signoff extract signoff/flash5.toml $(COMPARATORS)
	$(PYTHON) -m spryflash.measure.montecarlo --build $(BUILD) --jobs $(JOBS)

check-layout: $(VENV)/.installed
	$(PYTHON) -m spryflash.checks.layout --build $(BUILD)

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
