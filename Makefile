# meshsizer: dsm2 from the design targets to GDS, and its sign-off

PYTHON ?= python3
DESIGN := design/dsm2.toml
BUILD := build

TABLES := $(BUILD)/gmid/sg13_hv_nmos.npz $(BUILD)/gmid/sg13_hv_pmos.npz
MODEL := $(BUILD)/model/dsm2.json
SIZING := $(BUILD)/sizing/ota.json
SWITCH_SWEEP := $(BUILD)/sizing/switch_sweep.json
OTA_NOISE := $(BUILD)/sizing/ota_noise.json
NOISE_BUDGET := $(BUILD)/sizing/noise_budget.json
CAPACITORS := $(BUILD)/sizing/capacitors.json
NETLISTS := $(BUILD)/netlist/ota.spice
BENCHES := $(BUILD)/benches/ota_ac.sp
GDS := $(BUILD)/gds/ota.gds

# The Python packages are installed once, so that a fresh machine needs only 'make'. The stamp
# has no prerequisites, because the planted faults rebuild in a copy of the project and must not
# point the installed package at that copy; 'make install' installs again.
INSTALLED := $(BUILD)/installed.stamp

.PHONY: all install crosssim-ota crosssim-switches tables slice pygmid charts model model-plot size netlist gds crosssim signoff signoff-full test clean

all: model size gds netlist

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p $(BUILD) && touch $(INSTALLED)

$(INSTALLED):
	$(MAKE) install

tables: $(TABLES)
size: $(SIZING) $(CAPACITORS)
netlist: $(NETLISTS) $(BENCHES)
gds: $(GDS)

$(TABLES) &: $(DESIGN) meshsizer/gmid/sweep.py meshsizer/gmid/templates/sweep.sp.j2 meshsizer/ngspice.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.gmid.sweep $(DESIGN) $(BUILD)/gmid --runs $(BUILD)/runs/gmid

# the committed slice of the tables that the lookup tests read
slice: $(TABLES) | $(INSTALLED)
	for device in sg13_hv_nmos sg13_hv_pmos; do \
	  $(PYTHON) -m meshsizer.gmid.slice $(BUILD)/gmid/$$device.npz tests/cases/gmid/$$device.npz; done

pygmid: $(TABLES) | $(INSTALLED)
	$(PYTHON) -m meshsizer.gmid.export $(BUILD)/gmid $(BUILD)/gmid/pygmid

# needs the plot extra (matplotlib)
charts: $(TABLES) | $(INSTALLED)
	$(PYTHON) -m meshsizer.gmid.charts $(BUILD)/gmid doc/gmid

model: $(MODEL)

$(MODEL): $(DESIGN) $(wildcard meshsizer/dsm/*.py) | $(INSTALLED)
	$(PYTHON) -m meshsizer.dsm.scaling $(DESIGN) $@

# needs the plot extra (matplotlib)
model-plot: $(MODEL) | $(INSTALLED)
	$(PYTHON) -m meshsizer.dsm.plot $(MODEL) doc/model/spectrum.png

$(SIZING): $(DESIGN) $(TABLES) meshsizer/size/ota.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.ota $(DESIGN) $(BUILD)/gmid $@

$(SWITCH_SWEEP): $(DESIGN) meshsizer/size/switch_sweep.py meshsizer/size/templates/switch_sweep.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.switch_sweep $(DESIGN) $@ --runs $(BUILD)/runs/switches

$(OTA_NOISE): $(DESIGN) $(SIZING) $(BUILD)/netlist/ota.spice meshsizer/size/ota_noise.py meshsizer/netlist/templates/ota_noise.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.ota_noise $(DESIGN) $(SIZING) $(BUILD)/netlist/ota.spice $@ --runs $(BUILD)/runs/ota_noise

$(NOISE_BUDGET): $(DESIGN) $(MODEL) $(OTA_NOISE) meshsizer/size/noise_budget.py meshsizer/size/ratios.py meshsizer/kit.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.noise_budget $(DESIGN) $(MODEL) $(OTA_NOISE) $@

$(CAPACITORS): $(DESIGN) $(MODEL) $(OTA_NOISE) $(NOISE_BUDGET) $(SWITCH_SWEEP) meshsizer/size/capacitors.py meshsizer/size/charge.py \
  meshsizer/size/noise_budget.py meshsizer/size/ratios.py meshsizer/kit.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.capacitors $(DESIGN) $(MODEL) $(OTA_NOISE) $(NOISE_BUDGET) $(SWITCH_SWEEP) $@

$(BUILD)/netlist/%.spice: $(BUILD)/sizing/%.json meshsizer/netlist/templates/%.spice.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@

$(BUILD)/benches/ota_ac.sp: $(SIZING) meshsizer/netlist/templates/ota_ac.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@ --bench ota_ac

$(BUILD)/gds/%.gds: $(BUILD)/sizing/%.json $(wildcard meshsizer/layout/*.py) | $(INSTALLED)
	$(PYTHON) -m meshsizer.layout.$* $< $@

crosssim: crosssim-ota crosssim-switches

crosssim-ota: $(SIZING) $(NETLISTS) | $(INSTALLED)
	$(PYTHON) -m meshsizer.check.crosssim ota $(SIZING) $(BUILD)/netlist/ota.spice $(BUILD)/reports/crosssim_ota.json --runs $(BUILD)/runs/crosssim/ota

crosssim-switches: $(CAPACITORS) | $(INSTALLED)
	$(PYTHON) -m meshsizer.check.crosssim switches $(CAPACITORS) $(DESIGN) $(BUILD)/reports/crosssim_switches.json --runs $(BUILD)/runs/crosssim/switches

signoff: all
	signoff run signoff/dsm2.toml

signoff-full: all
	signoff run signoff/dsm2_full.toml

test: all
	$(PYTHON) -m pytest -q
	signoff run signoff/dsm2.toml

clean:
	rm -rf $(BUILD)
