CONFIG := signoff/bamchanmux.toml
VVP := build/rtl/bamchanmux_ctrl.vvp

.PHONY: all rtl main test unit signoff crossings clean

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

# Every short bench at the crossings of process, supply, temperature and
# passives, outside CI. The table is written even when a row misses, and the
# target then fails with signoff's status.
CROSSINGS := ss_hot,ff_hot_low,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_passlow,ff_hot_passhigh
CROSSING_BENCHES := scan stability psrr startup leak settle xtalk follower cal

crossings: rtl
	mkdir -p build
	{ signoff sim crossings/bamchanmux.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 2 -j 4 --out build/crossings; echo $$? > build/crossings.status; } 2>&1 | tee build/crossings.log
	python3 tools/crossings_table.py build/crossings/spec > build/crossings-table.md
	exit $$(cat build/crossings.status)

clean:
	rm -rf build
