PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := chox_and4a chox_and4b chox_and4c chox_and4d
TILES := chox_and4a_tile4
DRIVERS := chox_busdrv4s
STAGES := chox_busdrv4s_s1 chox_busdrv4s_s2 chox_busdrv4s_s3 chox_busdrv4s_s4
CONFIG_3V3 := signoff/choxstack_3v3.toml
CONFIG_5V0 := signoff/choxstack_5v0.toml
CONFIG_ABUTMENT := signoff/choxstack_abutment.toml

LAYOUT_SOURCES := tech/slice.toml tech/lclayout_sky130_g5v0.py $(wildcard tech/*.placement.json choxstack/layout/*.py choxstack/layout/*.tcl) choxstack/cdl.py
LIBS_3V3 := $(addprefix build/lib/,chox_tt_025C_3v30.lib chox_ss_125C_3v00.lib chox_ff_000C_3v60.lib)
LIBS_5V0 := $(addprefix build/lib/,chox_tt_025C_5v00.lib chox_ss_125C_4v50.lib chox_ff_000C_5v50.lib)
STUDY_SOURCES := choxstack/spice.py choxstack/cdl.py choxstack/study/mobility.py choxstack/study/sizing.py choxstack/layout/lcnetlist.py tech/slice.toml signoff/choxstack_3v3.toml signoff/choxstack_3v3.limits.toml signoff/choxstack_5v0.limits.toml
LEAKAGE_TABLES := $(foreach cell,$(CELLS),build/study/leakage_$(cell)_tt.txt build/study/leakage_$(cell)_ff.txt)
STACK_REPORTS := $(foreach cell,$(CELLS),build/study/stack_$(cell)_tt.txt build/study/stack_$(cell)_ff.txt)
LEAKAGE_SOURCES := choxstack/study/leakage.py choxstack/study/topology.py choxstack/cdl.py choxstack/spice.py $(CONFIG_3V3) signoff/choxstack_3v3.limits.toml $(VENV)/.installed

.PHONY: all library study report corners 3v3 5v0 abutment characterise bench-characterise specify check-leakage datasheet $(CELLS) $(TILES) $(DRIVERS) $(STAGES) views test pytest rules signoff pending clean
.DELETE_ON_ERROR:
.SECONDARY:

# Layouts and extractions are made one at a time. The characterisations, one
# after the other, then share the cores with the abutment block and the study,
# which keeps little more than one of them busy.
EXTRACTED := $(foreach cell,$(CELLS) $(TILES) $(DRIVERS),build/extracted/$(cell).spice)

all: $(EXTRACTED)
	$(MAKE) --no-print-directory -j2 library abutment study

# SET-UP
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

# LAYOUT AND VIEWS
build/gds/%.gds: cells/%.cdl $(LAYOUT_SOURCES) $(VENV)/.installed
	$(PY) -m choxstack.layout.generate $*

build/lef/%.lef: build/gds/%.gds cells/%.v choxstack/layout/lef.py $(VENV)/.installed
	$(PY) -m choxstack.layout.lef $* --gds $< --out $@

# A tile places its finished slices as they are, so it has a rule of its own.
build/gds/chox_and4a_tile4.gds: build/gds/chox_and4a.gds tech/slice.toml choxstack/layout/tile.py choxstack/layout/template.py choxstack/layout/layers.py choxstack/layout/finish.py $(VENV)/.installed
	$(PY) -m choxstack.layout.tile chox_and4a_tile4

# A driver's stages are subcircuits of its CDL, and the driver abuts them as they are.
$(STAGES:%=build/gds/%.gds): build/gds/%.gds: cells/chox_busdrv4s.cdl $(LAYOUT_SOURCES) $(VENV)/.installed
	$(PY) -m choxstack.layout.generate $*

build/gds/chox_busdrv4s.gds: $(STAGES:%=build/gds/%.gds) cells/chox_busdrv4s.cdl $(LAYOUT_SOURCES) $(VENV)/.installed
	$(PY) -m choxstack.layout.driver chox_busdrv4s

$(CELLS) $(TILES) $(DRIVERS): %: build/gds/%.gds build/lef/%.lef
$(STAGES): %: build/gds/%.gds

library: 3v3 5v0
3v3: $(CELLS) $(TILES) $(DRIVERS) $(LIBS_3V3)
5v0: $(CELLS) $(TILES) $(DRIVERS) $(LIBS_5V0)

# EXTRACTION AND CHARACTERISATION
build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract $(CONFIG_3V3) $*

build/extracted/chox_and4a_tile4.spice: cells/chox_and4a.cdl

$(LIBS_3V3) &: $(foreach cell,$(CELLS) $(TILES),build/extracted/$(cell).spice cells/$(cell).v lef/$(cell).lef) choxstack/characterise.py choxstack/spice.py choxstack/layout/lef.py $(CONFIG_3V3) signoff/choxstack_3v3.limits.toml $(VENV)/.installed
	$(PY) -m choxstack.characterise --config $(CONFIG_3V3) $(CELLS) $(TILES)

# Each characterisation keeps both cores busy, so the 5 V one waits for the
# 3.3 V one, and under make -j2 the study takes the other job slot.
$(LIBS_5V0) &: $(foreach cell,$(CELLS) $(TILES),build/extracted/$(cell).spice cells/$(cell).v lef/$(cell).lef) choxstack/characterise.py choxstack/spice.py choxstack/layout/lef.py $(CONFIG_5V0) signoff/choxstack_5v0.limits.toml $(VENV)/.installed | $(LIBS_3V3)
	$(PY) -m choxstack.characterise --config $(CONFIG_5V0) $(CELLS) $(TILES)

characterise: $(LIBS_3V3) $(LIBS_5V0)

bench-characterise: $(foreach cell,$(CELLS) $(TILES),build/extracted/$(cell).spice) $(VENV)/.installed
	$(PY) -m choxstack.characterise --bench $(CELLS) $(TILES)

# Rewrites the generated specify block of each cell's Verilog from the committed tt Liberty.
specify: $(VENV)/.installed
	$(foreach cell,$(CELLS) $(TILES),$(PY) -m choxstack.specify $(cell);)

# The test block abuts every ordered pair of slices.
# The tile stands between two chox_and4a, so A leads the list, and the driver
# follows another chox_and4a with a second tile on its bus.
build/gds/chox_pairs.gds: $(foreach cell,$(CELLS) $(TILES) $(DRIVERS),build/gds/$(cell).gds cells/$(cell).cdl cells/$(cell).v) choxstack/layout/abutment.py choxstack/cdl.py
	$(PY) -m choxstack.layout.abutment $(CELLS) --tile chox_and4a_tile4 --driver chox_busdrv4s

build/abutment/chox_pairs.lef: build/gds/chox_pairs.gds choxstack/layout/lef.py
	$(PY) -m choxstack.layout.lef chox_pairs --gds $< --verilog build/abutment/chox_pairs.v --out $@

abutment: build/abutment/chox_pairs.lef

# Copies the rebuilt LEF and Liberty over the committed ones, for a commit after a change.
views: $(addprefix build/lef/,$(addsuffix .lef,$(CELLS) $(TILES) $(DRIVERS))) $(LIBS_3V3) $(LIBS_5V0)
	cp $(filter build/lef/%,$^) lef/
	cp $(filter build/lib/%,$^) lib/

# STUDY
# Sizes a cell on the load of its latest extraction; the CDL must hold the printed widths.
build/study/sizing_%.txt: build/extracted/%.spice cells/%.cdl $(STUDY_SOURCES) $(VENV)/.installed
	@mkdir -p $(dir $@)
	$(PY) -m choxstack.study.sizing $* > $@.part
	cat $@.part
	mv $@.part $@

# Both corners of a cell come from one command.
build/study/leakage_%_tt.txt build/study/leakage_%_ff.txt: build/extracted/%.spice $(LEAKAGE_SOURCES)
	$(PY) -m choxstack.study.leakage $*

build/study/stack_%_tt.txt build/study/stack_%_ff.txt: build/study/leakage_%_tt.txt build/study/leakage_%_ff.txt build/extracted/%.spice choxstack/study/stack.py $(LEAKAGE_SOURCES)
	$(PY) -m choxstack.study.stack $*

build/study/penfield_tt.txt: build/extracted/chox_and4a.spice build/gds/chox_and4a.gds cells/chox_and4a.cdl choxstack/study/penfield.py choxstack/study/rc_extract.tcl choxstack/study/mobility.py choxstack/cdl.py choxstack/spice.py $(CONFIG_3V3) signoff/choxstack_3v3.limits.toml $(VENV)/.installed
	$(PY) -m choxstack.study.penfield

# The late-input delay of A and D at ss, beside its Penfield-Rubenstein estimate.
build/study/late_input_ss.txt: build/extracted/chox_and4a.spice build/extracted/chox_and4d.spice cells/chox_and4a.cdl cells/chox_and4d.cdl choxstack/study/late_input.py choxstack/study/penfield.py choxstack/study/mobility.py choxstack/cdl.py choxstack/spice.py $(CONFIG_3V3) signoff/choxstack_3v3.limits.toml $(VENV)/.installed
	$(PY) -m choxstack.study.late_input

# The hand model of every slice, from SKY130 values measured at ss, tt and ff.
HAND_MODEL_SOURCES := choxstack/study/hand_model.py choxstack/study/late_input.py choxstack/study/penfield.py choxstack/study/topology.py choxstack/study/mobility.py choxstack/layout/lcnetlist.py choxstack/layout/template.py choxstack/cdl.py choxstack/spice.py tech/slice.toml tech/lclayout_sky130_g5v0.py $(CONFIG_3V3) signoff/choxstack_3v3.limits.toml $(VENV)/.installed

build/study/hand_model.txt: $(foreach cell,$(CELLS),build/extracted/$(cell).spice cells/$(cell).cdl) $(HAND_MODEL_SOURCES)
	$(PY) -m choxstack.study.hand_model

# A's sleep corner of the 5 V configuration.
build/study/leakage_chox_and4a_ff_5v0.txt: build/extracted/chox_and4a.spice $(LEAKAGE_SOURCES) signoff/choxstack_5v0.limits.toml
	$(PY) -m choxstack.study.leakage chox_and4a --supply 5v0 --corner ff

# Reruns each vector in a copy of its own and checks the table and its sleep mark.
check-leakage: $(LEAKAGE_TABLES) build/study/leakage_chox_and4a_ff_5v0.txt
	status=0; for cell in $(CELLS); do $(PY) -m choxstack.study.leakage $$cell --check || status=1; done; \
	$(PY) -m choxstack.study.leakage chox_and4a --check --supply 5v0 --corner ff || status=1; exit $$status

# The stage-ratio study sizes the bus driver on the tile's EN load and the driver's latest extraction.
build/study/stage_ratio.txt: lib/chox_tt_025C_3v30.lib build/extracted/chox_busdrv4s.spice cells/chox_busdrv4s.cdl choxstack/study/stage_ratio.py $(STUDY_SOURCES) $(VENV)/.installed
	@mkdir -p $(dir $@)
	$(PY) -m choxstack.study.stage_ratio > $@.part
	cat $@.part
	mv $@.part $@

study: $(foreach cell,$(CELLS),build/study/sizing_$(cell).txt) $(LEAKAGE_TABLES) $(STACK_REPORTS) build/study/penfield_tt.txt build/study/late_input_ss.txt build/study/leakage_chox_and4a_ff_5v0.txt build/study/hand_model.txt build/study/stage_ratio.txt

# Every slice's bench at sf and fs (0 C, 3.6 V) and ff (125 C, 3.6 V).
build/study/corners.txt: $(foreach cell,$(CELLS),build/extracted/$(cell).spice benches/$(cell:chox_%=%).sp) choxstack/report.py choxstack/spice.py $(CONFIG_3V3) $(VENV)/.installed
	$(PY) -m choxstack.report --corners

corners: build/study/corners.txt

# Writes doc/comparison.md and its plots and prints the misses; on a committed tree the commit it names holds the sources.
report: study corners
	$(PY) -m choxstack.report

# Rewrites the generated tables of each datasheet; run it on a committed tree, so the commit it names holds the sources.
datasheet: library study
	$(PY) -m choxstack.datasheet $(CELLS) $(TILES)

# TESTS AND SIGNOFF
pytest: all
	$(PY) -m pytest -q

# Own deck for the thick-oxide and implant rules that signoff's drc does not judge.
rules: all
	$(PY) -m choxstack.rules

# The three configurations run and the pending list is printed whatever the verdicts.
signoff: all
	status=0; \
	signoff run $(CONFIG_3V3) || status=1; \
	signoff run $(CONFIG_5V0) || status=1; \
	signoff run $(CONFIG_ABUTMENT) || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending =="
	@cat signoff/pending

# pytest keeps about one core busy and each signoff run about two, so they run
# side by side with the rule deck and the corner benches; the report follows.
test: all
	$(MAKE) --no-print-directory -j2 pytest rules signoff corners
	$(MAKE) --no-print-directory report
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
