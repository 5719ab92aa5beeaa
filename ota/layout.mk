# OTA layout and its sign-off. Included from the top Makefile (`include ota/layout.mk`);
# paths are relative to the repository root. The logic lives in ota/signoff.tcl: each
# result file is always written (make keeps going), the ota-* targets are the gates.
# The top cell ota holds ota_core, ota_bias and ota_cmfb; DRC and LVS run on the top
# and on each cell alone (drc_CELL.txt, lvs_CELL.txt), the gates read all four.
#
#   make build/ota/ota.gds   Magic layout of the three cells and the top from
#                            ota/ota_sizes.csv (+ *.mag, a GDS per cell, layout.txt)
#   make ota-drc             kit KLayout DRC, main+extra rules, no density -> build/ota/drc*.txt
#   make ota-lvs             kit KLayout LVS vs xschem's netlist (or a CDL from the table)
#   make ota-ring            guard-ring check of every cell + its self test -> build/ota/ring.txt
#   make ota-pex             Magic RC extraction + ngspice .op      -> build/ota/ota_pex.spice
#   make ota-png             picture for the datasheet (gnuplot)    -> ota/ota_layout.png
#   make ota-faults          planted layout faults, each must be caught -> build/faults/*.txt
#   make ota-layout-all      all of the above
#   make lvs-cases           the LVS reader's test cases (tests/cases/layout_lvs_*.lvsdb.txt)
#                            cut from the top's LVS database and the open fault's
#                            (tests/lvsdb_cut.tcl)

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

OTA_SIGNOFF   := tclsh ota/signoff.tcl
OTA_LAYSRC    := ota/ota_layout.tcl ota/ota_bias_layout.tcl ota/ota_cmfb_layout.tcl \
                 ota/ota_top_layout.tcl ota/lay_lib.tcl ota/ota_sizes.csv ota/ota_files.tcl \
                 $(wildcard tcl/ilma/*.tcl)
# xschem's LVS netlist is the reference (rule in ota/ota.mk)
OTA_LVSREF    := build/ota/ota_lvs.spice
OTA_CELLS     := ota_core ota_bias ota_cmfb
OTA_DRC_TXT   := build/ota/drc.txt $(OTA_CELLS:%=build/ota/drc_%.txt)
OTA_LVS_TXT   := build/ota/lvs.txt $(OTA_CELLS:%=build/ota/lvs_%.txt)
OTA_FAULTS    := spacing missize open short cmfb_open
OTA_FAULT_TXT := $(OTA_FAULTS:%=build/faults/%.txt)

# one run draws the three cells (each with its own GDS) and then the top
build/ota/ota.gds: $(OTA_LAYSRC)
	$(OTA_SIGNOFF) layout

build/ota/drc.txt: build/ota/ota.gds ota/signoff.tcl
	$(OTA_SIGNOFF) drc
build/ota/drc_%.txt: build/ota/ota.gds ota/signoff.tcl
	$(OTA_SIGNOFF) drc $*

build/ota/lvs.txt: build/ota/ota.gds ota/signoff.tcl ota/ota_sizes.csv $(OTA_LVSREF)
	$(OTA_SIGNOFF) lvs
build/ota/lvs_%.txt: build/ota/ota.gds ota/signoff.tcl ota/ota_sizes.csv $(OTA_LVSREF)
	$(OTA_SIGNOFF) lvs $*

build/ota/ring.txt: build/ota/ota.gds ota/ring_check.py ota/signoff.tcl
	$(OTA_SIGNOFF) ring

build/ota/pex.txt: build/ota/ota.gds ota/ota_pex.tcl ota/signoff.tcl $(OTA_LVSREF)
	$(OTA_SIGNOFF) pex

build/ota/ota_pex.spice: build/ota/pex.txt

ota/ota_layout.png: build/ota/ota.gds tcl/layout_plot.tcl
	$(OTA_SIGNOFF) png

# one fault per layout run, each in its own build/run/layout_fault_<kind>/ folder
$(OTA_FAULT_TXT): build/faults/%.txt: $(OTA_LAYSRC) ota/signoff.tcl $(OTA_LVSREF)
	$(OTA_SIGNOFF) fault $*

# committed test inputs: rewritten here only, never by make test
LVS_CUT := tclsh tests/lvsdb_cut.tcl
lvs-cases: build/ota/lvs.txt build/faults/open.txt
	$(LVS_CUT) build/run/layout_lvs/ota.lvsdb tests/cases/layout_lvs_match.lvsdb.txt
	$(LVS_CUT) -errors-from build/run/layout_fault_open_lvs/ota.lvsdb build/run/layout_lvs/ota.lvsdb tests/cases/layout_lvs_port.lvsdb.txt
	$(LVS_CUT) -narrow 0.01 build/run/layout_lvs/ota.lvsdb tests/cases/layout_lvs_property.lvsdb.txt

.PHONY: ota-layout ota-drc ota-lvs ota-ring ota-pex ota-png ota-faults ota-layout-all lvs-cases
ota-layout: build/ota/ota.gds
ota-drc: $(OTA_DRC_TXT)
	$(OTA_SIGNOFF) check $^
ota-lvs: $(OTA_LVS_TXT)
	$(OTA_SIGNOFF) check $^
ota-ring: build/ota/ring.txt
	$(OTA_SIGNOFF) check $^
ota-pex: build/ota/pex.txt
	$(OTA_SIGNOFF) check $^
ota-png: ota/ota_layout.png
ota-faults: $(OTA_FAULT_TXT)
	$(OTA_SIGNOFF) check $^
ota-layout-all: ota-drc ota-lvs ota-ring ota-pex ota-png ota-faults
