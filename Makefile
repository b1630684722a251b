XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)

.PHONY: all netlists logic deps sim check records plots clean typical

all: netlists logic

netlists: $(NETLISTS)

# xschem needs its user folder, and parallel runs need the undo buffer in memory
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@

# logic: lna_ctrl RTL -> sky130_fd_sc_hd gate netlist (Yosys) -> SPICE subcircuit of kit cells
PDK_ROOT ?= /opt/pdk
LOGIC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_OUT := build/logic/lna_ctrl

logic: $(LOGIC_OUT).v $(LOGIC_OUT).spice

# Yosys writes the Verilog and the JSON the converter reads in one run; TMPDIR=/tmp keeps abc from hanging
$(LOGIC_OUT).v $(LOGIC_OUT).json &: rtl/lna_ctrl.sv scripts/synth_ctrl.tcl $(LOGIC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	@mkdir -p build/logic
	@rm -f $(LOGIC_OUT).v $(LOGIC_OUT).json
	PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp yosys -q -l build/logic/synth_ctrl.log -c scripts/synth_ctrl.tcl
	@test -s $(LOGIC_OUT).v && test -s $(LOGIC_OUT).json

$(LOGIC_OUT).spice: $(LOGIC_OUT).json scripts/cells_to_spice.py $(LOGIC_HD)/spice/sky130_fd_sc_hd.spice
	python3 scripts/cells_to_spice.py --kit $(LOGIC_HD)/spice/sky130_fd_sc_hd.spice $< $@

# Python packages of the measurement code and the tests
deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# the whole LNA on transistors at typical, every bench that the sign-off runs
SIM_CONFIG := signoff/dunwakelna.toml
SIM_BENCHES := $(shell python3 -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(SIM_CONFIG)", "rb"))["bench"]))')

# Every bench runs to the end before the summary, and a missed row then fails the target.
# The benches run without this make's flags, because the flow of ctrl_flow is a make of its own
# and would take a variable given here, such as SIGNOFF with spaces, as its targets.
SIGNOFF ?= signoff
SIM_JOBS ?=

sim: all deps
	@test -n "$(SIM_BENCHES)" || { echo "no [[bench]] read from $(SIM_CONFIG)" >&2; exit 1; }
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL python3 scripts/sim_tt.py --signoff "$(SIGNOFF)" $(if $(SIM_JOBS),--jobs $(SIM_JOBS)) $(SIM_CONFIG) $(SIM_BENCHES)

# records too long for CI: the trim ends at the corners, the crossings that no corner holds, the
# mismatch run at the corner of the highest NF, the two-tone intermodulation at tt, the search
# over every code that the production trim is checked against, and S11 at the picked code with
# the external choke 5% off its value, read from the sp bench
CROSSINGS := $(shell python3 -c 'import tomllib; print(",".join(corner["name"] for corner in tomllib.load(open("doc/records/crossings.toml", "rb"))["corner"]))')
CORNERS := $(shell python3 -c 'import tomllib; print(",".join(corner["name"] for corner in tomllib.load(open("signoff/dunwakelna.limits.toml", "rb"))["corner"]))')
CORES := $(shell nproc)
CHOKE_NH := $(shell sed -n 's/^\.param .*choke_nh=\([0-9.]*\).*/\1/p' benches/sp.sp)
CHOKE_LOW := $(shell python3 -c 'print(round(0.95 * $(CHOKE_NH), 3))')
CHOKE_HIGH := $(shell python3 -c 'print(round(1.05 * $(CHOKE_NH), 3))')

records: all deps
	@test -n "$(CROSSINGS)" || { echo "no [[corner]] read from doc/records/crossings.toml" >&2; exit 1; }
	@test -n "$(CORNERS)" || { echo "no [[corner]] read from signoff/dunwakelna.limits.toml" >&2; exit 1; }
	@test -n "$(CHOKE_NH)" || { echo "no choke_nh read from benches/sp.sp" >&2; exit 1; }
	scripts/record.sh doc/records/trim_ends.txt "$(SIM_CONFIG) sp noise --corner ss_cold,ff_hot,ss_hot,ff_cold --at code=0,15 --samples 0 -j $(CORES)"
	scripts/record.sh doc/records/crossings.txt "doc/records/crossings.toml $(SIM_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CORES)"
	scripts/record.sh doc/records/mismatch_ss_hot.txt "$(SIM_CONFIG) trim --corner ss_hot --samples 30 -j $(CORES)"
	scripts/record.sh doc/records/two_tone_tt.txt "doc/records/two_tone.toml two_tone --corner tt --samples 0"
	scripts/record.sh doc/records/trim_search.txt --figures "doc/records/trim_search.toml trim_search --corner $(CORNERS) --samples 0 -j $(CORES)"
	scripts/record.sh doc/records/gate_resistance.txt "doc/records/gate_resistance.toml gate_resistance --corner tt,ss_hot --samples 0"
	scripts/record.sh doc/records/choke_tolerance.txt "$(SIM_CONFIG) trim --corner ss_cold,ss_hot --at choke_nh=$(CHOKE_LOW),$(CHOKE_HIGH) --samples 0 -j $(CORES)"

# the tester's typical table (dunwakelna/typical.txt), from the trim bench's own sweep at the typical
# corner, which fails there whenever the committed table no longer matches the design
typical: all deps
	python3 scripts/typical_table.py

check: all deps
	python3 -m pytest -q tests

# plots of the datasheet, from the last signoff run of the macro; RUN names that run on each plot
RUN ?= $(shell git rev-parse --short HEAD)
plots: deps
	python3 scripts/datasheet_plots.py --run build/signoff/dunwakelna --label "signoff run signoff/dunwakelna.toml at commit $(RUN), extracted lna_core; the trim plot's points are from doc/records/trim_search.txt"

clean:
	rm -rf build

# LAYOUT: Magic draws lna_core (the five signal-path blocks as one) and lna_bias with the kit's
# device generators. Both scripts read every size from the netlists, so a GDS is rebuilt after
# any change of its schematics.
LAYOUT_BLOCKS := lna_cg lna_cs lna_comb lna_trim lna_mirror
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
all: layout

layout: build/layout/lna_core.gds build/lvs/lna_core.spice build/layout_bias/lna_bias.gds

build/layout/lna_core.gds build/layout/lna_core.mag &: layout/lna_core.tcl spice/lna_core.spice $(LAYOUT_BLOCKS:%=build/xschem/%.spice)
	rm -rf build/layout
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_core.tcl </dev/null >build/layout.log 2>&1
	@test -s build/layout/lna_core.gds || { grep 'LAYOUT ERROR' build/layout.log; exit 1; }

build/layout_bias/lna_bias.gds: layout/lna_bias.tcl build/xschem/lna_bias.spice
	rm -rf build/layout_bias
	@mkdir -p build/layout_bias
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_bias.tcl </dev/null >build/layout_bias.log 2>&1
	@test -s $@ || { grep 'LAYOUT ERROR' build/layout_bias.log; exit 1; }

# the schematic for LVS: the drawn blocks under lna_core, in one file
build/lvs/lna_core.spice: spice/lna_core.spice $(LAYOUT_BLOCKS:%=build/xschem/%.spice)
	@mkdir -p build/lvs
	cat $(LAYOUT_BLOCKS:%=build/xschem/%.spice) spice/lna_core.spice >$@.tmp
	mv $@.tmp $@

layout-png: doc/lna_core_layout.png doc/lna_bias_layout.png

doc/lna_core_layout.png: build/layout/lna_core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

doc/lna_bias_layout.png: build/layout_bias/lna_bias.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
