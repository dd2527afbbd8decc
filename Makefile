# meshsizer: dsm2 from the design targets to GDS, and its sign-off

PYTHON ?= python3
DESIGN := design/dsm2.toml
BUILD := build

TABLES := $(BUILD)/gmid/sg13_hv_nmos.npz $(BUILD)/gmid/sg13_hv_pmos.npz
MODEL := $(BUILD)/model/dsm2.json
SIZING := $(BUILD)/sizing/ota.json
NETLISTS := $(BUILD)/netlist/ota.spice
BENCHES := $(BUILD)/benches/ota_ac.sp
GDS := $(BUILD)/gds/ota.gds

.PHONY: all tables slice pygmid charts model model-plot size netlist gds crosssim signoff signoff-full test clean

all: model gds netlist

tables: $(TABLES)
size: $(SIZING)
netlist: $(NETLISTS) $(BENCHES)
gds: $(GDS)

$(TABLES) &: $(DESIGN) meshsizer/gmid/sweep.py meshsizer/gmid/templates/sweep.sp.j2 meshsizer/ngspice.py
	$(PYTHON) -m meshsizer.gmid.sweep $(DESIGN) $(BUILD)/gmid --runs $(BUILD)/runs/gmid

# the committed slice of the tables that the lookup tests read
slice: $(TABLES)
	for device in sg13_hv_nmos sg13_hv_pmos; do \
	  $(PYTHON) -m meshsizer.gmid.slice $(BUILD)/gmid/$$device.npz tests/cases/gmid/$$device.npz; done

pygmid: $(TABLES)
	$(PYTHON) -m meshsizer.gmid.export $(BUILD)/gmid $(BUILD)/gmid/pygmid

# needs the plot extra (matplotlib)
charts: $(TABLES)
	$(PYTHON) -m meshsizer.gmid.charts $(BUILD)/gmid doc/gmid

model: $(MODEL)

$(MODEL): $(DESIGN) $(wildcard meshsizer/dsm/*.py)
	$(PYTHON) -m meshsizer.dsm.scaling $(DESIGN) $@

# needs the plot extra (matplotlib)
model-plot: $(MODEL)
	$(PYTHON) -m meshsizer.dsm.plot $(MODEL) doc/model/spectrum.png

$(SIZING): $(DESIGN) $(TABLES) meshsizer/size/ota.py
	$(PYTHON) -m meshsizer.size.ota $(DESIGN) $(BUILD)/gmid $@

$(BUILD)/netlist/%.spice: $(BUILD)/sizing/%.json meshsizer/netlist/templates/%.spice.j2
	$(PYTHON) -m meshsizer.netlist.render $< $@

$(BUILD)/benches/ota_ac.sp: $(SIZING) meshsizer/netlist/templates/ota_ac.sp.j2
	$(PYTHON) -m meshsizer.netlist.render $< $@ --bench ota_ac

$(BUILD)/gds/%.gds: $(BUILD)/sizing/%.json $(wildcard meshsizer/layout/*.py)
	$(PYTHON) -m meshsizer.layout.$* $< $@

crosssim: $(SIZING) $(NETLISTS)
	$(PYTHON) -m meshsizer.check.crosssim $(SIZING) $(BUILD)/netlist/ota.spice $(BUILD)/reports/crosssim_ota.json --runs $(BUILD)/runs/crosssim

signoff: all
	signoff run signoff/dsm2.toml

signoff-full: all
	signoff run signoff/dsm2_full.toml

test: all
	$(PYTHON) -m pytest -q
	signoff run signoff/dsm2.toml

clean:
	rm -rf $(BUILD)
