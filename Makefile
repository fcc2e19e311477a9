CONFIG := signoff/bamchanmux.toml
VVP := build/rtl/bamchanmux_ctrl.vvp

.PHONY: all rtl main test unit signoff clean

all: rtl

rtl: $(VVP)

$(VVP): rtl/bamchanmux_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Calibrate and scan at the typical corner, printing the figures
main: rtl
	signoff sim $(CONFIG) scan --corner tt

unit:
	python3 -m unittest discover -s tests -v

signoff: rtl
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
