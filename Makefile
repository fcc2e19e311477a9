CONFIG := signoff/bamchanmux.toml
VVP := build/rtl/bamchanmux_ctrl.vvp build/rtl/bamchanmux_ctrl16.vvp
LAYOUT := build/layout/tarray.gds build/layout/tarray16.gds
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all rtl layout layout-png main flow logic logic16 test unit signoff model-corners crossings headroom scan-mismatch datasheet clean

all: rtl layout

rtl: $(VVP)

build/rtl/bamchanmux_ctrl.vvp: rtl/bamchanmux_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

build/rtl/bamchanmux_ctrl16.vvp: rtl/bamchanmux_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -P bamchanmux_ctrl.CHANNELS=16 -o $@ $<

# One Magic run draws both arrays from the table of switch sizes. Magic reads
# any .mag already in its folder, so the folder is made afresh.
layout: $(LAYOUT)

$(LAYOUT) &: layout/tarray.tcl cells/tarray_sizes.txt
	test -f $(MAGICRC)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tarray.tcl </dev/null >magic.log 2>&1
	for gds in $(LAYOUT); do test -s $$gds || { cat build/layout/magic.log; exit 1; }; done

layout-png: doc/tarray.png doc/tarray16.png

doc/tarray.png doc/tarray16.png: doc/%.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@ 1200

# Calibrate and scan at the typical corner, printing the figures
main: rtl layout
	signoff sim $(CONFIG) scan --corner tt

# The stock OpenROAD flow on the control logic, from an empty folder each time
flow:
	rm -rf build/flow
	python3 tools/flow.py build/flow

# The logic bench in Icarus and Verilator and the reset test, as CI runs them
logic:
	rm -rf build/logic
	python3 tools/logic_bench.py build/logic

logic16:
	rm -rf build/logic16
	python3 tools/logic_bench.py --channels 16 build/logic16

unit:
	python3 -m unittest discover -s tests -v

# The model's parameters at each CI corner, from the model bench's block runs,
# into build/model/corners. The sign-off compares them with model/corners, so
# after a change that moves them, copy them over.
model-corners: rtl layout
	rm -rf build/model
	signoff sim model/corners.toml corner_file --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/model/runs
	test -s build/model/corners/tt.svh -a -s build/model/corners/ss_cold.svh -a -s build/model/corners/ff_hot.svh

# Each array alone first (drawn, DRC, LVS, its own row), then the two whole
# configurations side by side. The sixteen-channel run is niced, so it takes
# the cores that the eight-channel run leaves idle (its fault reruns are one
# long chain) rather than slowing its calibration draws. Its log follows.
CONFIG16 := signoff/bamchanmux16.toml

signoff: rtl layout model-corners
	signoff run signoff/tarray.toml
	signoff run signoff/tarray16.toml
	rm -f build/signoff-16.log build/signoff-16.status
	{ nice -n 10 signoff run $(CONFIG16) > build/signoff-16.log 2>&1; echo $$? > build/signoff-16.status; } & \
	signoff run $(CONFIG); status=$$?; wait; \
	echo "== $(CONFIG16)"; cat build/signoff-16.log; \
	test $$status = 0 -a "$$(cat build/signoff-16.status)" = 0

test: unit signoff

# Every short bench at the crossings of process, supply, temperature and
# passives, outside CI. cal runs on its own, because --samples gives every
# bench of a run its mismatch draws. The tables are written even when a row
# misses, and the target then fails with signoff's status.
CROSSINGS := ss_hot,ff_hot_low,ff_cold,sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_passlow,ff_hot_passhigh
CROSSING_BENCHES := scan stability psrr startup leak settle xtalk follower noise
CROSSING_CORES ?= 4

CROSSING_BENCHES16 := scan leak settle xtalk

crossings: rtl layout
	mkdir -p build
	{ signoff sim crossings/bamchanmux.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
		--samples 0 -j $(CROSSING_CORES) --out build/crossings; echo $$? > build/crossings.status; } 2>&1 | tee build/crossings.log
	{ signoff sim crossings/bamchanmux.toml cal --corner $(CROSSINGS) \
		--samples 2 -j $(CROSSING_CORES) --out build/crossings-cal; echo $$? >> build/crossings.status; } 2>&1 | tee -a build/crossings.log
	{ signoff sim crossings/bamchanmux16.toml $(CROSSING_BENCHES16) --corner $(CROSSINGS) \
		--samples 0 -j $(CROSSING_CORES) --out build/crossings16; echo $$? >> build/crossings.status; } 2>&1 | tee -a build/crossings.log
	python3 tools/crossings_table.py build/crossings/spec > build/crossings-table.md
	echo >> build/crossings-table.md
	python3 tools/crossings_table.py build/crossings-cal/spec >> build/crossings-table.md
	echo >> build/crossings-table.md
	python3 tools/crossings_table.py build/crossings16/spec crossings/bamchanmux16.toml >> build/crossings-table.md
	! grep -qv '^0$$' build/crossings.status

# Saturation margins of the buffer's first stage and the poles of its bias
# line filters at all twelve corners, outside CI. The deck reads device
# operating points, which signoff gives only on the schematic. The table is
# written even when a margin misses, and the target then fails.
HEADROOM_CORNERS := tt,ss_cold,ff_hot,$(CROSSINGS)
HEADROOM_CORES ?= 4

headroom:
	rm -rf build/headroom build/headroom.status
	mkdir -p build
	{ signoff sim crossings/headroom.toml headroom --schematic --samples 0 --corner $(HEADROOM_CORNERS) \
		-j $(HEADROOM_CORES) --out build/headroom; echo $$? > build/headroom.status; } 2>&1 | tee build/headroom.log
	python3 tools/headroom_table.py build/headroom > build/headroom-table.md; echo $$? >> build/headroom.status
	cat build/headroom-table.md
	test "$$(tr -d '\n' < build/headroom.status)" = 00

# The scan on five mismatch draws with signoff's fixed seeds at the two
# extreme corners, outside CI
scan-mismatch: rtl layout
	signoff sim $(CONFIG) scan --corner ss_cold,ff_hot --samples 5 -j 4 --out build/scan-mismatch

# The datasheet's sweeps on the extracted array, outside CI. The plots need
# matplotlib for the system Python, which apt-get installs when it is missing,
# and the array's drawn box needs KLayout's module under PYTHON_EXE.
DATASHEET_PYTHON := /usr/bin/python3

datasheet: rtl layout model-corners
	@$(DATASHEET_PYTHON) -c 'import matplotlib' 2>/dev/null || { \
		echo "datasheet: python3-matplotlib is missing, installing it with apt-get"; \
		apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; }
	PYTHON_EXE=$(PYTHON_EXE) $(DATASHEET_PYTHON) tools/datasheet.py

clean:
	rm -rf build
