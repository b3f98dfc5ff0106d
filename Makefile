PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

BUILD := build
LOGIC := $(BUILD)/sar_cal
LAYOUT := $(BUILD)/layout
MODEL := $(BUILD)/model
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic layout model tools test signoff clean

all: logic layout model

logic: $(LOGIC)/sar_cal.sp

$(LOGIC)/sar_cal.json: rtl/sar_cal.sv scripts/synth_sar_cal.tcl
	yosys -q -c scripts/synth_sar_cal.tcl

$(LOGIC)/sar_cal.sp: $(LOGIC)/sar_cal.json scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl $< $@

model: $(MODEL)/katcgboost.osdi

$(MODEL)/katcgboost.osdi: model/katcgboost.va
	mkdir -p $(MODEL)
	openvaf $< -o $@

# Magic runs in the build folder, where it leaves its log; stdin is closed so that an error in
# the script ends the run instead of waiting at Magic's prompt
layout: $(LAYOUT)/cgab_core.gds $(LAYOUT)/cgab_core_drawn.sp doc/cgab_core_layout.png

$(LAYOUT)/cgab_core.gds: layout/cgab_core.tcl layout/extblock.py
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/cgab_core_magic.gds
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cgab_core.tcl \
		</dev/null >magic.log 2>&1
	@test -s $(LAYOUT)/cgab_core_magic.gds || (tail -20 $(LAYOUT)/magic.log; exit 1)
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT)/cgab_core_magic.gds $@

# the schematic that LVS compares: cgab_core without its estimated wire loads, which the
# extraction replaces
$(LAYOUT)/cgab_core_drawn.sp: spice/cgab_core.sp
	mkdir -p $(LAYOUT)
	grep -v -i -E '^x[^ ]* .* cparasitic( |$$)' $< >$@

doc/cgab_core_layout.png: $(LAYOUT)/cgab_core.gds layout/snapshot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/snapshot.py

# tcllib carries the complex arithmetic of the known-network tests
tools:
	@dpkg -s tcllib >/dev/null 2>&1 || (apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q tcllib)

test: tools
	tclsh tests/all.tcl

signoff: tools all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf $(BUILD)

# CROSSINGS
# each block bench once at the crossings, outside CI; every run's figures are in its log under
# build/crossings, the printed summary in build/crossings-*.txt
CROSSINGS := signoff/crossings/katcgboost_crossings.toml
CROSSING_CORNERS := slow_1p08V_m40C,fast_1p08V_125C,slow_passives_bcs_1p08V_125C,fast_passives_wcs_1p32V_m40C
.PHONY: crossings
crossings: all
	signoff sim $(CROSSINGS) dac_transfer core_ac comparator cm_loop cm_loop_gain replica_loop --corner $(CROSSING_CORNERS) -j 2 --out $(BUILD)/crossings/blocks > $(BUILD)/crossings-blocks.txt; status=$$?; cat $(BUILD)/crossings-blocks.txt; exit $$status
	signoff sim $(CROSSINGS) op_table --schematic --corner $(CROSSING_CORNERS) -j 2 --out $(BUILD)/crossings/op_table > $(BUILD)/crossings-op_table.txt; status=$$?; cat $(BUILD)/crossings-op_table.txt; exit $$status

# DATASHEET
# tables and plots from a sign-off run (the folder of `make signoff` unless DATASHEET_RUN is given);
# the DAC transfer is simulated into its own folder when that run is missing or unfinished, since
# no row of the sign-off run holds it
DATASHEET_RUN ?= $(BUILD)/signoff/katcgboost
DATASHEET_DAC ?= $(BUILD)/datasheet/dac_transfer
DATASHEET_CORNERS := typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C,slow_1p08V_m40C
REVISION ?= $(shell git rev-parse --short HEAD)
VENV := $(BUILD)/venv
comma := ,
.PHONY: datasheet
datasheet: $(VENV)/matplotlib.stamp
	@missing=0; test -s $(DATASHEET_DAC)/spec/values.csv || missing=1; \
	for corner in $(subst $(comma), ,$(DATASHEET_CORNERS)); do \
		test -s $(DATASHEET_DAC)/spec/dac_transfer/$$corner/run.log || missing=1; done; \
	if [ $$missing = 1 ]; then \
		$(MAKE) logic $(LAYOUT)/cgab_core.gds $(LAYOUT)/cgab_core_drawn.sp && \
		signoff sim signoff/katcgboost.toml dac_transfer --corner $(DATASHEET_CORNERS) -j 1 --out $(DATASHEET_DAC) && \
		git rev-parse --short HEAD >$(DATASHEET_DAC)/revision.txt; \
	fi
	python3 -B scripts/datasheet.py $(DATASHEET_RUN) --dac $(DATASHEET_DAC) --revision $(REVISION)
	$(VENV)/bin/python -B scripts/plots.py $(DATASHEET_RUN) --dac $(DATASHEET_DAC) --revision $(REVISION)

$(VENV)/matplotlib.stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib
	touch $@
