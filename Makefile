CONFIG := signoff/bamchanmux.toml
VVP := build/rtl/bamchanmux_ctrl.vvp
LAYOUT := build/layout/tarray.gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all rtl layout layout-png main test unit signoff clean

all: rtl layout

rtl: $(VVP)

$(VVP): rtl/bamchanmux_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Magic reads any .mag already in its folder, so the folder is made afresh.
layout: $(LAYOUT)

$(LAYOUT): layout/tarray.tcl
	test -f $(MAGICRC)
	rm -rf $(dir $@)
	mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tarray.tcl </dev/null >magic.log 2>&1
	test -s $@ || { cat $(dir $@)magic.log; exit 1; }

layout-png: doc/tarray.png

doc/tarray.png: $(LAYOUT) tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@ 1200

# Calibrate and scan at the typical corner, printing the figures
main: rtl
	signoff sim $(CONFIG) scan --corner tt

unit:
	python3 -m unittest discover -s tests -v

# The array alone first (drawn, DRC, LVS, its own row), then the whole circuit
signoff: rtl layout
	signoff run signoff/tarray.toml
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
