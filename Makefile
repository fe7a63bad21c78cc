PYTHON ?= python3
PATTERNS := checkerboard unique
CORES := $(foreach pattern,$(PATTERNS),build/$(pattern)/rom_core.spice) build/margin/rom_core.spice

.PHONY: all rtl cores read wordline_mismatch test clean

all: rtl cores

rtl: build/rtl/wilrom_seq.vvp

build/rtl/wilrom_seq.vvp: rtl/wilrom_seq.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

cores: $(CORES)

build/%/rom_core.spice: tests/cases/%.hex tools/write_core.py tools/pattern.py
	$(PYTHON) tools/write_core.py $< $@

# the margin read's bench netlist: word 1, bit 0 of the unique pattern drawn at half width
build/margin/rom_core.spice: tests/cases/unique.hex tools/write_core.py tools/pattern.py
	$(PYTHON) tools/write_core.py $< $@ --weak 1 0

read: all
	signoff sim signoff/wilrom.toml read_checkerboard --corner tt
	grep -h "word" build/signoff/wilrom.sim.read_checkerboard/spec/read_checkerboard/tt/post.log

# 30 fixed-seed mismatch samples of the wordline level at tt, the row wordline_level_sigma
wordline_mismatch:
	mkdir -p build
	signoff sim signoff/wilrom.toml wordline_level --corner tt --samples 30 -j 2 --out build/signoff/wordline_mismatch > build/wordline_mismatch.txt; \
	status=$$?; cat build/wordline_mismatch.txt; exit $$status

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build spec
