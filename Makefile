PYTHON ?= python3
CONFIG = signoff/ugstair.toml
CELLS = ugs_drv4 ugs_tank ugs_seq4
# the cells that have abutment rows of their own; ugs_seq4 abuts only inside ugs_out4
SEGMENTED = ugs_drv4 ugs_tank

GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
CDL = $(CELLS:%=build/cells/%.cdl)
SEGMENTS = $(SEGMENTED:%=build/seg/seg_%.gds)
SEGMENT_CDL = $(SEGMENTED:%=build/cells/seg_%.cdl)
TABLES = build/tech/rules.toml build/tech/padring.toml
STEP = build/benches/step_period.inc
LAYOUT_SOURCES = layout/devices.py layout/padslot.py layout/shifter.py cells/shifter.py tech/rules.toml tech/padring.toml \
	tech/mim.py

.PHONY: all gds lef schematic tables segments extract antenna signoff test pytest views tech studies clean

all: signoff

gds: $(GDS)

lef: $(LEF)

schematic: $(CDL) $(STEP)

tables: $(TABLES)

# test rows of each cell between kit pads and fillers, signed off as cells of their own
segments: $(SEGMENTS) $(SEGMENT_CDL)

build/seg/seg_%.gds: build/gds/%.gds layout/seg.py cells/seg.py tech/rules.toml
	$(PYTHON) -m layout.seg $* --gds $< --out $@

build/cells/seg_%.cdl: cells/%.cdl cells/seg.py
	@mkdir -p $(@D)
	$(PYTHON) -m cells.seg $* --schematic $< --out $@

build/gds/%.gds: layout/%.py cells/%.py cells/%.toml cells/netlist.py $(LAYOUT_SOURCES)
	$(PYTHON) -m layout.$* --out $@

# ugs_seq4 draws its gate rows with the row functions of ugs_drv4
build/gds/ugs_seq4.gds: layout/ugs_drv4.py

build/lef/%.lef: build/gds/%.gds layout/lef.py cells/%.cdl
	$(PYTHON) -m layout.lef $* --gds $< --out $@

build/cells/%.cdl: cells/%.py cells/%.toml cells/netlist.py cells/shifter.py tech/mim.py
	@mkdir -p $(@D)
	$(PYTHON) -m cells.$* --out $@

build/benches/step_period.inc: benches/step_period.py cells/ugs_drv4.py cells/ugs_drv4.toml signoff/ugstair.limits.toml
	@mkdir -p $(@D)
	$(PYTHON) -m benches.step_period --out $@

build/tech/rules.toml: tech/read_rules.py
	@mkdir -p $(@D)
	$(PYTHON) -m tech.read_rules --out $@

build/tech/padring.toml: tech/read_io_lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m tech.read_io_lef --out $@

# delivered cells only, because signoff run extracts the abutment rows itself
extract: gds
	signoff extract $(CONFIG) $(CELLS)

# the kit's antenna rules, which the sign-off's drc leaves out
antenna: gds
	$(PYTHON) -m layout.antenna $(CELLS)

signoff: gds lef schematic tables segments extract
	signoff run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

test: gds lef schematic tables segments
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# copy the rebuilt views over the committed ones after a deliberate change
views: lef schematic segments
	cp $(LEF) lef/
	cp $(CDL) $(SEGMENT_CDL) cells/
	cp $(STEP) benches/

# rewrite the studies' committed results and the swept sizes with their views, run every drv4 bench over the
# maximum steps on the extracted cell, then print E_cycle of the drawn sizes
studies:
	$(PYTHON) -m studies.switch_quality
	$(PYTHON) -m benches.ideal.run
	$(PYTHON) -m studies.tank_size
	$(PYTHON) -m studies.diode_stall
	$(PYTHON) -m studies.kit_drive
	$(PYTHON) -m studies.switch_widths --workers 7
	$(MAKE) views
	$(PYTHON) -m studies.stepped_driver
	$(PYTHON) -m studies.drv4_energy
	$(MAKE) gds schematic
	$(PYTHON) -m studies.step_size --jobs 6
	$(PYTHON) -m model.energy

# read the kit again into the committed tables
tech:
	$(PYTHON) -m tech.read_rules
	$(PYTHON) -m tech.read_io_lef

clean:
	rm -rf build
