#------------------------------------------------------------------------------
# Makefile   INTRA-RUNG build, main run and tests
#------------------------------------------------------------------------------
PYTHON  ?= /usr/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl tx test unit signoff pending clean

# whole-circuit transient at typical
all: tx

rtl: build/rtl/ir_ctrl.vvp

build/rtl/ir_ctrl.vvp: rtl/ir_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<
	yosys -q -p "read_slang $<; synth -top ir_ctrl; check -assert" > build/rtl/synth.log

tx: rtl
	signoff sim signoff/intra_rung.toml tx --corner tt

# what CI runs
test: rtl unit signoff rules

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# own LU.b and wide-metal spacing measurements on the drawn ladder
.PHONY: rules
rules: layout
	$(PYTHON) scripts/layout_rules.py build/layout/ir_ladder.gds

# drawn ladder
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-png
layout:
	$(KLAYOUT) -r layout/ir_ladder.py

# doc/ladder_layout.png is committed; the script's LayoutView draws it with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd png=doc/ladder_layout.png -r layout/ir_ladder.py
layout-png:
	$(KLAYOUT) -rd png=doc/ladder_layout.png -r layout/ir_ladder.py

clean:
	rm -rf build
