# OTA layout and its sign-off. Included from the top Makefile (`include ota/layout.mk`);
# paths are relative to the repository root. The logic lives in ota/signoff.tcl: each
# result file is always written (make keeps going), the ota-* targets are the gates.
# The top cell ota holds ota_core, ota_bias and ota_cmfb; DRC and LVS run on the top
# and on each cell alone (drc_CELL.txt, lvs_CELL.txt), the gates read all four.
#
#   make build/ota/ota.gds   Magic layout of the three cells and the top from
#                            ota/ota_sizes.csv (+ *.mag, a GDS per cell, layout.txt)
#   make ota-drc             kit KLayout DRC: main, extra and antenna rules, no density
#                            (a lone block) -> build/ota/drc*.txt, each naming the decks run
#   make ota-lvs             kit KLayout LVS vs xschem's netlist (or a CDL from the table),
#                            each subckt line's port order against the cell's symbol
#   make ota-ring            guard-ring check of every cell + its self test -> build/ota/ring.txt
#   make ota-pex             Magic RC extraction + ngspice .op      -> build/ota/ota_pex.spice
#   make ota-png             picture for the datasheet (gnuplot)    -> ota/ota_layout.png
#   make ota-faults          planted layout faults, each a patch on a copy of the sources
#                            (tests/faults.tcl), each must be caught -> build/faults/*.txt
#   make ota-cases           the sign-off's cases past its limits, planted on copies of the
#                            layout and the reference (tests/signoff_cases.tcl): an antenna
#                            plate, one 5 nm step under and at/over the Ant.b ratio, a W and
#                            an L one 5 nm step off, two ports exchanged below and at the top
#                            -> build/cases/*.txt
#   make ota-layout-all      all of the above
#   make lvs-cases           the LVS reader's test cases (tests/cases/layout_lvs_*.lvsdb.txt)
#                            cut from the top's LVS database and the open fault's
#                            (tests/lvsdb_cut.tcl)
#   make drc-cases           the DRC reader's test cases (tests/cases/layout_drc_*.lyrdb.xml)
#                            cut from the top's DRC report and the spacing fault's
#                            (tests/lyrdb_cut.py)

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
OTA_CASES     := antenna_plate antenna_under antenna_over lvs_w_past lvs_l_past lvs_swap_sub lvs_swap_top
OTA_CASE_TXT  := $(OTA_CASES:%=build/cases/%.txt)
OTA_CASE_SRC  := tests/signoff_cases.tcl ota/signoff.tcl ota/lay_lib.tcl ota/ota_files.tcl $(wildcard tcl/ilma/*.tcl)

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

build/ota/pex.txt: build/ota/ota.gds ota/ota_pex.tcl ota/pex_cap.py ota/signoff.tcl $(OTA_LVSREF)
	$(OTA_SIGNOFF) pex

build/ota/ota_pex.spice: build/ota/pex.txt

ota/ota_layout.png: build/ota/ota.gds tcl/layout_plot.tcl
	$(OTA_SIGNOFF) png

# one fault per copy of the sources (build/plant/<kind>), whose own flow draws, checks
# and compares it
$(OTA_FAULT_TXT): build/faults/%.txt: $(OTA_LAYSRC) ota/signoff.tcl ota/ota.sch tests/cases/faults/%.patch \
                  tests/faults.tcl tcl/ilma/plant.tcl
	tclsh tests/faults.tcl $*

# one sign-off step (DRC or LVS) on one damaged copy per case
build/cases/antenna_%.txt: build/ota/ota.gds tests/antenna_plate.py $(OTA_CASE_SRC)
	tclsh tests/signoff_cases.tcl antenna_$*
build/cases/lvs_%.txt: build/ota/ota.gds $(OTA_LVSREF) ota/ota_sizes.csv $(wildcard ota/ota*.sym) $(OTA_CASE_SRC)
	tclsh tests/signoff_cases.tcl lvs_$*

# committed test inputs: rewritten here only, never by make test
LVS_CUT := tclsh tests/lvsdb_cut.tcl
lvs-cases: build/ota/lvs.txt build/faults/open.txt
	$(LVS_CUT) build/run/layout_lvs/ota.lvsdb tests/cases/layout_lvs_match.lvsdb.txt
	$(LVS_CUT) -errors-from build/plant/open/build/run/layout_lvs/ota.lvsdb build/run/layout_lvs/ota.lvsdb tests/cases/layout_lvs_port.lvsdb.txt
	$(LVS_CUT) -narrow 0.01 build/run/layout_lvs/ota.lvsdb tests/cases/layout_lvs_property.lvsdb.txt
DRC_CUT := $(PYTHON_EXE) tests/lyrdb_cut.py --categories M2.b,TGO.f
drc-cases: build/ota/drc.txt build/faults/spacing.txt
	$(DRC_CUT) --about 'the layout the flow draws, no violation: the DRC gate must pass it.' \
	  build/run/layout_drc/ota_ota_full.lyrdb tests/cases/layout_drc_0.lyrdb.xml
	$(DRC_CUT) --about 'the spacing fault (tests/cases/faults/spacing.patch), one Metal2 gap under M2.b: the DRC gate must fail it.' \
	  build/plant/spacing/build/run/layout_drc/ota_ota_full.lyrdb tests/cases/layout_drc_1.lyrdb.xml

.PHONY: ota-layout ota-drc ota-lvs ota-ring ota-pex ota-png ota-faults ota-cases ota-layout-all lvs-cases drc-cases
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
ota-cases: $(OTA_CASE_TXT)
	tclsh tests/signoff_cases.tcl check
ota-layout-all: ota-drc ota-lvs ota-ring ota-pex ota-png ota-faults ota-cases
