PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
PATTERNS := checkerboard unique
CORES := $(foreach pattern,$(PATTERNS),build/$(pattern)/rom_core.spice) build/margin/rom_core.spice

.PHONY: all rtl gates cores layout layout-image read test crossings margin-mismatch wordline-mismatch datasheet datasheet-benches clean

all: rtl gates cores layout

rtl: build/rtl/wilrom_seq.vvp

build/rtl/wilrom_seq.vvp: rtl/wilrom_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# the sequencer as kit standard cells at transistor level, for the power and sleep benches
SEQ_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PORTS := EN,CLK,TEST,VOTE,DOUT,SEL,CEN,MARGIN,ANA_EN,BOOST,DATA,ADDR,COPY,VALID,DONE,SIG

gates: build/seq/wilrom_seq.spice

build/seq/wilrom_seq.v: rtl/wilrom_seq.sv tools/seq_gates.tcl
	mkdir -p $(@D)
	yosys -q -l $(@D)/yosys.log -c tools/seq_gates.tcl

build/seq/wilrom_seq.spice: build/seq/wilrom_seq.v tools/gate_spice.py
	$(PYTHON) tools/gate_spice.py $< $(SEQ_CELLS) $@ --ports $(SEQ_PORTS)

cores: $(CORES)

build/%/rom_core.spice: tests/cases/%.hex tools/write_core.py tools/pattern.py
	$(PYTHON) tools/write_core.py $< $@

# the margin read's bench netlist: word 1, bit 0 of the unique pattern drawn at half width, and word 13, bit 12
# at 0.6 um, which carries about 0.65 of a cell's current and must read 1 unless the margin row is on
build/margin/rom_core.spice: tests/cases/unique.hex tools/write_core.py tools/pattern.py
	$(PYTHON) tools/write_core.py $< $@ --weak 1 0 0.5 --weak 13 12 0.6

layout: build/layout/rom_column.gds

build/layout/rom_column.gds: layout/rom_column.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > $(@D)/rom_column.log 2>&1
	grep -q "magic drc: 0 errors" $(@D)/rom_column.log || (rm -f $@; exit 1)

layout-image: build/layout/rom_column.gds
	$(PYTHON_EXE) tools/render_layout.py $< doc/rom_column_layout.png

read: all
	signoff sim signoff/wilrom.toml read_checkerboard --corner tt
	grep -h "word" build/signoff/wilrom.sim.read_checkerboard/spec/read_checkerboard/tt/post.log

# both configurations, the column's on the cores that the read path's planted faults leave idle (design notes,
# Sign-off time with the offset row at five corners)
test: all
	$(PYTHON) -m pytest -q tests
	bash tools/run_signoff.sh

# records made outside CI
CROSSINGS := ss_cold_typical_passives,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives

crossings: all
	signoff sim signoff/records/crossings.toml swing_loop wordline_loop column --corner $(CROSSINGS) -j 2 --out build/signoff/crossings

margin-mismatch: all
	signoff sim signoff/records/margin_mismatch.toml margin_column --corner tt,ss_cold --samples 30 -j 4 --out build/signoff/margin_mismatch

# 30 fixed-seed mismatch samples of the wordline level at tt, the row wordline_level_sigma
wordline-mismatch: all
	signoff sim signoff/wilrom.toml wordline_level --corner tt --samples 30 -j 2 --out build/signoff/wordline_mismatch

# datasheet table and plots from one sign-off run (RUN, a build/signoff folder) and the waveform benches at tt
RUN ?= build/signoff
RUN_COMMIT ?= $(shell git -C $(RUN) rev-parse HEAD)
# signoff sim folders for benches that the run lacks, as FOLDER=COMMIT words
EXTRA ?=

datasheet-benches: all
	signoff sim signoff/records/datasheet.toml datasheet_column datasheet_wake --corner tt -j 2 --out build/datasheet/sim

datasheet: datasheet-benches
	$(PYTHON) tools/datasheet.py $(RUN) --commit "$(RUN_COMMIT)" $(foreach extra,$(EXTRA),--extra $(extra)) --waveforms build/datasheet/sim --waveform-commit "$(shell git describe --always --dirty --abbrev=7)"

clean:
	rm -rf build spec
