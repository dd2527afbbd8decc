# meshsizer: dsm2 from the design targets to GDS, and its sign-off

PYTHON ?= python3
DESIGN := design/dsm2.toml
BUILD := build

TABLES := $(BUILD)/gmid/sg13_hv_nmos.npz $(BUILD)/gmid/sg13_hv_pmos.npz
MODEL := $(BUILD)/model/dsm2.json
SIZING := $(BUILD)/sizing/ota.json
OTA2 := $(BUILD)/sizing/ota2.json
BIAS_CORNERS := $(BUILD)/sizing/bias_corners.json
OTA_RANGES := $(BUILD)/sizing/ota_range.json $(BUILD)/sizing/ota2_range.json
OTA_LOADS := $(BUILD)/sizing/ota_loads.json
SHORT_LIMITS := signoff/dsm2.limits.toml
FULL_LIMITS := signoff/dsm2_full.limits.toml
SWITCH_SWEEP := $(BUILD)/sizing/switch_sweep.json
OTA_NOISE := $(BUILD)/sizing/ota_noise.json
NOISE_BUDGET := $(BUILD)/sizing/noise_budget.json
NOISE_SOURCES := $(BUILD)/sizing/noise_sources.json
CAPACITORS := $(BUILD)/sizing/capacitors.json
LOGIC_SWEEP := $(BUILD)/sizing/logic_sweep.json
COMP := $(BUILD)/sizing/comp.json
DACSEL := $(BUILD)/sizing/dacsel.json
CLKGEN := $(BUILD)/sizing/clkgen.json
INTEGRATORS := $(BUILD)/sizing/int1.json $(BUILD)/sizing/int2.json
MODULATOR := $(BUILD)/sizing/dsm2.json
CURRENT_FORECAST := $(BUILD)/sizing/current_forecast.json
LIMITS := signoff/dsm2.limits.toml
ROWS := signoff/cells.toml
CELLS := ota ota2 comp clkgen dacsel
SCHEMATICS := int1 int2 dsm2
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice) $(SCHEMATICS:%=$(BUILD)/netlist/%.spice)
MODULATOR_BENCHES := settle power
BENCHES := $(BUILD)/benches/ota_ac.sp $(BUILD)/benches/ota2_ac.sp $(BUILD)/benches/comp_tran.sp $(BUILD)/benches/clkgen_tran.sp \
  $(MODULATOR_BENCHES:%=$(BUILD)/benches/%.sp) $(BUILD)/benches/sndr.sp
GDS := $(CELLS:%=$(BUILD)/gds/%.gds)

# The Python packages are installed once, so that a fresh machine needs only 'make'. The stamp
# has no prerequisites, because the planted faults rebuild in a copy of the project and must not
# point the installed package at that copy; 'make install' installs again.
INSTALLED := $(BUILD)/installed.stamp

.PHONY: noise-static sndr-standin sndr-standin-identity symmetry crossings all install crosssim-ota crosssim-ota2 crosssim-switches crosssim-comp crosssim-clkgen tables slice pygmid charts model model-plot size netlist gds crosssim signoff signoff-full test clean

all: model size gds netlist

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p $(BUILD) && touch $(INSTALLED)

$(INSTALLED):
	$(MAKE) install

tables: $(TABLES)
size: $(SIZING) $(OTA2) $(OTA_LOADS) $(CAPACITORS) $(COMP) $(DACSEL) $(CLKGEN) $(INTEGRATORS) $(MODULATOR) $(NOISE_SOURCES) $(CURRENT_FORECAST)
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

$(MODEL): $(DESIGN) $(OTA_RANGES) $(wildcard meshsizer/dsm/*.py) | $(INSTALLED)
	$(PYTHON) -m meshsizer.dsm.scaling $(DESIGN) $@ --range1 $(BUILD)/sizing/ota_range.json --range2 $(BUILD)/sizing/ota2_range.json

# needs the plot extra (matplotlib)
model-plot: $(MODEL) | $(INSTALLED)
	$(PYTHON) -m meshsizer.dsm.plot $(MODEL) doc/model/spectrum.png

# bias current of each candidate reference at every corner, relative to tt
$(BIAS_CORNERS): $(DESIGN) $(SHORT_LIMITS) $(FULL_LIMITS) $(TABLES) meshsizer/size/bias_corners.py meshsizer/kit.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.bias_corners $(DESIGN) $(SHORT_LIMITS) $(FULL_LIMITS) $(BUILD)/gmid $@

$(SIZING): $(DESIGN) $(TABLES) $(BIAS_CORNERS) meshsizer/size/ota.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.ota $(DESIGN) $(BUILD)/gmid $@ --stage int1 --bias $(BIAS_CORNERS)

$(OTA2): $(DESIGN) $(TABLES) $(BIAS_CORNERS) meshsizer/size/ota.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.ota $(DESIGN) $(BUILD)/gmid $@ --stage int2 --bias $(BIAS_CORNERS)

# each OTA's output range at the worst corner, which the coefficient scaling takes as its allowed swing
$(BUILD)/sizing/%_range.json: $(BUILD)/sizing/%.json $(BUILD)/netlist/%.spice $(BIAS_CORNERS) meshsizer/size/ota_range.py \
  meshsizer/size/templates/ota_range.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.ota_range $(DESIGN) $< $(BUILD)/netlist/$*.spice $(BIAS_CORNERS) $@ --runs $(BUILD)/runs/$*_range

# The OTAs are sized before the capacitors, so the loads they were sized for are held here.
$(OTA_LOADS): $(DESIGN) $(MODEL) $(CAPACITORS) $(SIZING) $(OTA2) meshsizer/size/ota_loads.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.ota_loads $(DESIGN) $(MODEL) $(CAPACITORS) $(SIZING) $(OTA2) $@

$(SWITCH_SWEEP): $(DESIGN) meshsizer/size/switch_sweep.py meshsizer/size/templates/switch_sweep.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.switch_sweep $(DESIGN) $@ --runs $(BUILD)/runs/switches

$(OTA_NOISE): $(DESIGN) $(SIZING) $(BUILD)/netlist/ota.spice meshsizer/size/ota_noise.py meshsizer/netlist/templates/ota_noise.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.ota_noise $(DESIGN) $(SIZING) $(BUILD)/netlist/ota.spice $@ --runs $(BUILD)/runs/ota_noise

$(NOISE_BUDGET): $(DESIGN) $(MODEL) $(OTA_NOISE) meshsizer/size/noise_budget.py meshsizer/size/ratios.py meshsizer/kit.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.noise_budget $(DESIGN) $(MODEL) $(OTA_NOISE) $@

$(CAPACITORS): $(DESIGN) $(MODEL) $(OTA_NOISE) $(NOISE_BUDGET) $(SWITCH_SWEEP) meshsizer/size/capacitors.py meshsizer/size/charge.py \
  meshsizer/size/noise_budget.py meshsizer/size/ratios.py meshsizer/kit.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.capacitors $(DESIGN) $(MODEL) $(OTA_NOISE) $(NOISE_BUDGET) $(SWITCH_SWEEP) $@

$(NOISE_SOURCES): $(DESIGN) $(CAPACITORS) $(MODULATOR) $(SIZING) $(BUILD)/netlist/ota.spice meshsizer/size/noise_sources.py \
  meshsizer/size/ota_noise.py meshsizer/dsm/noise_sequence.py meshsizer/netlist/templates/ota_noise.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.noise_sources $(DESIGN) $(CAPACITORS) $(MODULATOR) $(SIZING) $(BUILD)/netlist/ota.spice $@ \
	  --runs $(BUILD)/runs/noise_sources

$(LOGIC_SWEEP): $(DESIGN) meshsizer/size/logic_sweep.py meshsizer/size/templates/logic_sweep.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.logic_sweep $(DESIGN) $@ --runs $(BUILD)/runs/logic

$(COMP): $(DESIGN) $(ROWS) $(MODEL) $(CAPACITORS) $(OTA2) $(LOGIC_SWEEP) $(TABLES) meshsizer/size/comparator.py meshsizer/size/stages.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.comparator $(DESIGN) $(ROWS) $(MODEL) $(CAPACITORS) $(OTA2) $(LOGIC_SWEEP) $(BUILD)/gmid $@

$(DACSEL): $(DESIGN) $(CAPACITORS) $(LOGIC_SWEEP) meshsizer/size/dacsel.py meshsizer/size/stages.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.dacsel $(DESIGN) $(CAPACITORS) $(LOGIC_SWEEP) $@

$(CLKGEN): $(DESIGN) $(ROWS) $(CAPACITORS) $(COMP) $(DACSEL) $(LOGIC_SWEEP) $(TABLES) meshsizer/size/clkgen.py meshsizer/size/stages.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.clkgen $(DESIGN) $(ROWS) $(CAPACITORS) $(COMP) $(DACSEL) $(LOGIC_SWEEP) $(BUILD)/gmid $@

$(INTEGRATORS) &: $(DESIGN) $(CAPACITORS) $(SIZING) $(OTA2) $(OTA_LOADS) meshsizer/size/integrators.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.integrators $(DESIGN) $(CAPACITORS) $(SIZING) $(OTA2) $(OTA_LOADS) $(BUILD)/sizing

$(MODULATOR): $(DESIGN) $(LIMITS) $(MODEL) $(SIZING) $(OTA2) $(INTEGRATORS) $(COMP) $(CLKGEN) $(DACSEL) meshsizer/size/modulator.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.modulator $(DESIGN) $(LIMITS) $(MODEL) $(BUILD)/sizing $@

# every pin's current at the lowest, typical and highest bias, against the power rows
$(CURRENT_FORECAST): $(DESIGN) $(LIMITS) $(TABLES) $(BIAS_CORNERS) $(SIZING) $(OTA2) $(COMP) $(CLKGEN) $(DACSEL) $(CAPACITORS) \
  meshsizer/size/current_forecast.py | $(INSTALLED)
	$(PYTHON) -m meshsizer.size.current_forecast $(DESIGN) $(LIMITS) $(BUILD)/gmid $(BIAS_CORNERS) $(SIZING) $(OTA2) $(COMP) \
	  $(CLKGEN) $(DACSEL) $(CAPACITORS) $@

$(BUILD)/netlist/int1.spice $(BUILD)/netlist/int2.spice: meshsizer/netlist/templates/integrator.spice.j2

$(BUILD)/netlist/ota2.spice: $(OTA2) meshsizer/netlist/templates/ota.spice.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@

$(BUILD)/netlist/%.spice: $(BUILD)/sizing/%.json meshsizer/netlist/templates/%.spice.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@

$(BUILD)/benches/ota_ac.sp: $(SIZING) meshsizer/netlist/templates/ota_ac.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@ --bench ota_ac

$(BUILD)/benches/ota2_ac.sp: $(OTA2) meshsizer/netlist/templates/ota_ac.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@ --bench ota_ac

$(BUILD)/benches/comp_tran.sp: $(COMP) meshsizer/netlist/templates/comp_tran.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@ --bench comp_tran

$(BUILD)/benches/clkgen_tran.sp: $(CLKGEN) meshsizer/netlist/templates/clkgen_tran.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@ --bench clkgen_tran

$(MODULATOR_BENCHES:%=$(BUILD)/benches/%.sp): $(BUILD)/benches/%.sp: $(MODULATOR) meshsizer/netlist/templates/%.sp.j2 \
  meshsizer/netlist/templates/dsm2_sources.sp.j2 meshsizer/netlist/templates/supplies.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@ --bench $*

$(BUILD)/benches/sndr.sp: $(MODULATOR) $(NOISE_SOURCES) meshsizer/netlist/templates/sndr.sp.j2 meshsizer/netlist/templates/dsm2_sources.sp.j2 \
  meshsizer/netlist/templates/supplies.sp.j2 meshsizer/netlist/templates/noise_sources.sp.j2 meshsizer/netlist/templates/noise.sp.j2 | $(INSTALLED)
	$(PYTHON) -m meshsizer.netlist.render $< $@ --bench sndr --noise $(NOISE_SOURCES)

$(BUILD)/gds/%.gds: $(BUILD)/sizing/%.json $(wildcard meshsizer/layout/*.py) | $(INSTALLED)
	$(PYTHON) -m meshsizer.layout.$* $< $@

# both OTAs share one floorplan
$(BUILD)/gds/ota2.gds: $(OTA2) $(wildcard meshsizer/layout/*.py) | $(INSTALLED)
	$(PYTHON) -m meshsizer.layout.ota $< $@

# the sndr testbench's OTA sources played into the OTA in unity feedback, against .noise
noise-static: $(NOISE_SOURCES) $(SIZING) $(BUILD)/netlist/ota.spice | $(INSTALLED)
	$(PYTHON) -m meshsizer.check.noise_static $(NOISE_SOURCES) $(SIZING) $(BUILD)/netlist/ota.spice \
	  $(BUILD)/reports/noise_static.json --runs $(BUILD)/runs/noise_static

crosssim: crosssim-ota crosssim-ota2 crosssim-switches crosssim-comp crosssim-clkgen

crosssim-ota: $(SIZING) $(BUILD)/netlist/ota.spice | $(INSTALLED)
	$(PYTHON) -m meshsizer.check.crosssim ota $(SIZING) $(BUILD)/netlist/ota.spice $(BUILD)/reports/crosssim_ota.json --runs $(BUILD)/runs/crosssim/ota

crosssim-ota2: $(OTA2) $(BUILD)/netlist/ota2.spice | $(INSTALLED)
	$(PYTHON) -m meshsizer.check.crosssim ota $(OTA2) $(BUILD)/netlist/ota2.spice $(BUILD)/reports/crosssim_ota2.json --runs $(BUILD)/runs/crosssim/ota2

crosssim-switches: $(CAPACITORS) | $(INSTALLED)
	$(PYTHON) -m meshsizer.check.crosssim switches $(CAPACITORS) $(DESIGN) $(BUILD)/reports/crosssim_switches.json --runs $(BUILD)/runs/crosssim/switches

crosssim-comp: $(COMP) $(BUILD)/netlist/comp.spice | $(INSTALLED)
	$(PYTHON) -m meshsizer.check.crosssim comp $(COMP) $(BUILD)/netlist/comp.spice $(BUILD)/reports/crosssim_comp.json --runs $(BUILD)/runs/crosssim/comp

crosssim-clkgen: $(CLKGEN) $(BUILD)/netlist/clkgen.spice $(BUILD)/netlist/dacsel.spice | $(INSTALLED)
	$(PYTHON) -m meshsizer.check.crosssim clkgen $(CLKGEN) $(BUILD)/netlist/clkgen.spice $(BUILD)/netlist/dacsel.spice $(BUILD)/reports/crosssim_clkgen.json --runs $(BUILD)/runs/crosssim/clkgen

# each cell's shortest testbench at the crossings that the ranges allow, once, outside CI: slow
# and cold, fast and hot at 3.0 V. The integrators hold cap_cmim, and their passive crossings are not run yet.
CROSSING_BENCHES := ota_ac comp_tran clkgen_tran settle
crossings: all
	mkdir -p $(BUILD)/reports/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/dsm2.toml $$bench --corner ss --at temp=-40 > $(BUILD)/reports/crossings/$$bench.slow_cold.txt 2>&1 || exit 1; \
	  signoff sim signoff/dsm2.toml $$bench --corner ff --at vdd=3.0 --at temp=125 > $(BUILD)/reports/crossings/$$bench.fast_hot.txt 2>&1 || exit 1; \
	done
	grep -h "^[a-z_]* [a-z]* " $(BUILD)/reports/crossings/*.txt

# the comparator's pair nets must see equal couplings in its extraction, or the latch gains an offset
symmetry: $(BUILD)/gds/comp.gds $(BUILD)/netlist/comp.spice | $(INSTALLED)
	signoff extract signoff/dsm2.toml comp
	$(PYTHON) -m meshsizer.check.symmetry $(BUILD)/extracted/comp.spice INP:INN DP:DN ON:OP SN:SP QB:Q

# The project's SNDR analysis under an iteration-limited copy of PSP103, which counts for no row of
# the specification (doc/sndr_standin.md). The copy is compiled here from the kit's own Verilog-A
# source and the committed patch; sign-off never loads it.
STANDIN := $(BUILD)/standin
LIMITED_OSDI := $(STANDIN)/psp103_limited.osdi
STANDIN_CASES := design/sndr_standin.toml
PSP103_SOURCE = $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103

$(LIMITED_OSDI): meshsizer/standin/psp103_limit.patch
	test -f $(PSP103_SOURCE)/psp103.va || { echo "no PSP103 source under $(PSP103_SOURCE)"; exit 1; }
	rm -rf $(STANDIN)/psp103 && mkdir -p $(STANDIN) && cp -r $(PSP103_SOURCE) $(STANDIN)/psp103
	patch -p1 --quiet -d $(STANDIN)/psp103 < meshsizer/standin/psp103_limit.patch
	openvaf -D__NGSPICE__ --target_cpu generic -o $@ $(STANDIN)/psp103/psp103.va

# Hours of ngspice on every core: the step screen, the points under the copy and the kit's runs
# beside them, the stops of the modulator-transient issue run whole under the copy, then the
# reports (doc/sndr_standin_figures.md, doc/sndr_noise_figures.md) and last the identity of the
# two binaries, which fails the target where they differ. STANDIN_JOBS sets the runs side by side.
STANDIN_JOBS ?= 8
sndr-standin: all $(LIMITED_OSDI)
	$(PYTHON) -m meshsizer.standin.fault_copy tests/faults/dac_swap.patch --out $(STANDIN)/faults
	$(PYTHON) -m meshsizer.standin.runs $(STANDIN_CASES) --screen --model limited --jobs $(STANDIN_JOBS)
	$(PYTHON) -m meshsizer.standin.runs $(STANDIN_CASES) --model limited kit --jobs $(STANDIN_JOBS)
	$(PYTHON) -m meshsizer.standin.runs $(STANDIN_CASES) --stops --model limited kit --jobs $(STANDIN_JOBS)
	$(PYTHON) -m meshsizer.standin.report $(STANDIN_CASES) $(STANDIN)/report.json doc/sndr_standin_figures.md
	$(PYTHON) -m meshsizer.standin.noise_report $(STANDIN_CASES) $(STANDIN)/report.json $(STANDIN)/noise_report.json \
	  doc/sndr_noise_figures.md
	$(MAKE) sndr-standin-identity

sndr-standin-identity: all $(LIMITED_OSDI)
	$(PYTHON) -m meshsizer.standin.identity_runs grid $(STANDIN_CASES) --jobs $(STANDIN_JOBS)
	$(PYTHON) -m meshsizer.standin.identity_runs record $(STANDIN_CASES)
	$(PYTHON) -m meshsizer.standin.identity_runs replay $(STANDIN_CASES) --jobs $(STANDIN_JOBS)
	$(PYTHON) -m meshsizer.standin.identity $(STANDIN_CASES) $(STANDIN)/identity $(STANDIN)/identity.json

signoff: all
	signoff run signoff/dsm2.toml

signoff-full: all
	signoff run signoff/dsm2_full.toml

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) symmetry
	signoff run signoff/dsm2.toml

clean:
	rm -rf $(BUILD)
