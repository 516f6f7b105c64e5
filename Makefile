# ============================================================================
# Makefile  --  ARCIF build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
BUILD   := build
AGC_SO  := $(BUILD)/agc/arcif_agc.so
RTL     := rtl/arcif_agc.sv rtl/arcif_agc_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup agc lint test channel signoff clean

all: agc

# ----------------------------------------------------------------------------
# Python packages of the measurements
# ----------------------------------------------------------------------------
setup: $(BUILD)/.setup

$(BUILD)/.setup: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# AGC for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its output after the first .v file and sees none among .sv
# sources, so the library is renamed here.
agc: $(AGC_SO)

$(AGC_SO): $(RTL)
	rm -rf $(BUILD)/agc && mkdir -p $(BUILD)/agc
	cd $(BUILD)/agc && ngspice vlnggen -- --top-module arcif_agc_cosim \
		$(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/agc/.so || { tail -20 $(BUILD)/agc/vlnggen.log; exit 1; }
	mv $(BUILD)/agc/.so $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
lint:
	verilator --lint-only -Wall --top-module arcif_agc_cosim $(RTL)

test: setup lint
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Simulation and sign-off
# ----------------------------------------------------------------------------
channel: setup agc layout
	signoff sim signoff/arcif.toml channel --corner tt

signoff: agc layout
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

# ----------------------------------------------------------------------------
# Sweeps outside CI
# ----------------------------------------------------------------------------
# One signoff sim a bench and corner, three at a time. A run that misses a
# row or fails is recorded, and the document is written all the same.
.PHONY: crossed vga-offset

CROSSED_CORNERS := ss_m40_1v62_rclow ff_85_1v62_rchigh ff_m40_1v98 sf_27_1v8 fs_27_1v8
CROSSED_ALL     := channel thresholds vga_ac bias
CROSSED_BENCHES ?= $(CROSSED_ALL)
SWEEP_JOBS      ?= 3

crossed: setup agc layout
	rm -rf $(BUILD)/crossed && mkdir -p $(BUILD)/crossed
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
		echo $$bench $$corner; done; done | xargs -P $(SWEEP_JOBS) -L 1 sh -c \
		'/usr/bin/time -f "%U %S %e" -o $(BUILD)/crossed/$$0.$$1.time \
		signoff sim sweeps/crossed.toml $$0 --corner $$1 --samples 0 -j 1 \
		--out $(BUILD)/crossed/$$0.$$1 > $(BUILD)/crossed/$$0.$$1.log 2>&1; true'
	$(PYTHON) sweeps/crossed_table.py $(BUILD)/crossed doc/crossed_corners.md \
		--benches $(CROSSED_BENCHES) --corners $(CROSSED_CORNERS) \
		--not-run $(filter-out $(CROSSED_BENCHES),$(CROSSED_ALL))

vga-offset: setup layout
	rm -rf $(BUILD)/vga_offset && mkdir -p $(BUILD)/vga_offset
	/usr/bin/time -f "%U %S %e" -o $(BUILD)/vga_offset/vga_ac.time \
		signoff sim sweeps/vga_offset.toml vga_ac --corner tt -j 1 \
		--out $(BUILD)/vga_offset/vga_ac > $(BUILD)/vga_offset/vga_ac.log 2>&1 || true
	/usr/bin/time -f "%U %S %e" -o $(BUILD)/vga_offset/offset.time \
		signoff sim sweeps/vga_offset.toml vga_offset --samples 30 -j $(SWEEP_JOBS) \
		--out $(BUILD)/vga_offset/offset > $(BUILD)/vga_offset/offset.log 2>&1 || true
	$(PYTHON) sweeps/vga_offset_doc.py $(BUILD)/vga_offset/offset $(BUILD)/vga_offset/vga_ac doc/vga_offset.md

# ----------------------------------------------------------------------------
# Flash layout
# ----------------------------------------------------------------------------
# Magic exits 0 after a script error, so the GDS is removed first and must
# come back.
.PHONY: layout

MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS  := $(BUILD)/layout/arcif_flash.gds

layout:
	mkdir -p $(BUILD)/layout && rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/arcif_flash.tcl < /dev/null \
		> $(BUILD)/layout/arcif_flash.log 2>&1
	@test -s $(LAYOUT_GDS) || { grep -i error $(BUILD)/layout/arcif_flash.log; exit 1; }

clean:
	rm -rf $(BUILD)
