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
channel: setup agc
	signoff sim signoff/arcif.toml channel --corner tt

signoff: agc
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit 1; done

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
