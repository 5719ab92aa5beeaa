# The OTA (cells ota_core, ota_bias, ota_cmfb under the top ota): schematic views,
# benches, Monte Carlo, schematic-side faults, datasheet. Included by the top Makefile.
# Sizes and schematics are committed sources here; `make regen` rewrites them from
# ota_size.tcl, ota_sch.tcl and ota_tb.tcl.
# Benches run on both views at every corner of the form; cmloop breaks the net between
# two cells, so it runs on the schematic only; psrr and mc are Monte Carlo at tt.
OTA_BENCHES := ac dc loop tran swing slew noise cmfb
OTA_SCH_RES := $(foreach c,$(CORNERS),$(foreach b,$(OTA_BENCHES) cmloop,build/ota/res/ota_$(b)_$(c)_sch.txt))
OTA_PEX_RES := $(foreach c,$(CORNERS),$(foreach b,$(OTA_BENCHES),build/ota/res/ota_$(b)_$(c)_pex.txt))
OTA_MC_RES  := build/ota/res/ota_mc_tt_sch.txt build/ota/res/ota_psrr_tt_sch.txt
OTA_CELLS   := ota ota_core ota_bias ota_cmfb
OTA_TBS     := ac dc loop swing slew noise psrr cmfb cmloop
OTA_SRC     := $(OTA_CELLS:%=ota/%.sch) $(OTA_CELLS:%=ota/%.sym) $(OTA_TBS:%=ota/ota_tb_%.sch) \
               ota/ota_sizes.csv ota/ota_params.csv ota/ota_bench.tcl ota/ota_files.tcl ota/ota_offset.tcl spec/spec.tcl

.PHONY: ota-size ota-sch ota-sim ota-pexsim ota-faults-sim ota-datasheet ota-signoff

ota-size:
	tclsh ota/ota_size.tcl

ota-sch: build/ota/ota_lvs.spice
# the LVS reference: xschem's M-card netlist of the top and its three cells
build/ota/ota_lvs.spice: $(OTA_CELLS:%=ota/%.sch) $(OTA_CELLS:%=ota/%.sym)
	tclsh tcl/xschem_netlist.tcl ota/ota.sch build/ota/lvsnet lvs
	cp build/ota/lvsnet/ota.spice $@

ota-sim: $(OTA_SCH_RES) $(OTA_MC_RES)
ota-pexsim: $(OTA_PEX_RES)
build/ota/res/ota_%_sch.txt: $(OTA_SRC)
	tclsh ota/ota_bench.tcl $*_sch
build/ota/res/ota_%_pex.txt: $(OTA_SRC) build/ota/ota_pex.spice
	tclsh ota/ota_bench.tcl $*_pex
build/ota/res/ota_mc_tt_sch.txt: $(OTA_SRC)
	tclsh ota/ota_bench.tcl mc tt sch $(MC_RUNS)
build/ota/res/ota_psrr_tt_sch.txt: $(OTA_SRC)
	tclsh ota/ota_bench.tcl psrr tt sch $(MC_RUNS)
# the benches that take the loop's swing, capacitors, step and clock run again when
# those change
OTA_LOOP_SRC := loop/loop_sizes.csv loop/loop_files.tcl
$(filter build/ota/res/ota_swing_% build/ota/res/ota_slew_% build/ota/res/ota_cmfb_%,$(OTA_SCH_RES) $(OTA_PEX_RES)) \
  build/ota/res/ota_mc_tt_sch.txt build/faults/lcas.txt build/faults/cmfb_open_sch.txt: $(OTA_LOOP_SRC)

# planted faults on the schematic side, each a patch on a copy of the sources
# (tests/faults.tcl): the cascodes' L cut to the kit minimum (the gain row must fail at
# every corner), the CMFB's output net opened (the CMFB bench must fail) (the layout's
# faults write build/faults/<kind>.txt too: these names stay apart)
OTA_FAULT_SIM := build/faults/lcas.txt build/faults/cmfb_open_sch.txt
FAULT_SRC := tests/faults.tcl tcl/ilma/plant.tcl
ota-faults-sim: $(OTA_FAULT_SIM)
$(OTA_FAULT_SIM): build/faults/%.txt: $(OTA_SRC) ota/ota_sch.tcl tests/cases/faults/%.patch $(FAULT_SRC)
	tclsh tests/faults.tcl $*

ota-signoff: ota-drc ota-lvs ota-ring ota-pex

ota-datasheet:
	tclsh ota/ota_datasheet.tcl
