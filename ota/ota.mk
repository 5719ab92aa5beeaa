# OTA core: schematic views, benches, Monte Carlo, schematic-side faults, datasheet.
# Included by the top Makefile. Sizes and schematics are committed sources here; `make
# regen` rewrites them from ota_size.tcl, ota_sch.tcl and ota_tb.tcl.
OTA_BENCHES := ac dc loop tran swing slew
OTA_SCH_RES := $(foreach c,$(CORNERS),$(foreach b,$(OTA_BENCHES),build/ota/res/ota_$(b)_$(c)_sch.txt))
OTA_PEX_RES := $(foreach c,$(CORNERS),$(foreach b,$(OTA_BENCHES),build/ota/res/ota_$(b)_$(c)_pex.txt))
OTA_MC_RES  := build/ota/res/ota_mc_tt_sch.txt
OTA_SRC     := ota/ota.sch ota/ota.sym ota/ota_tb_ac.sch ota/ota_tb_dc.sch ota/ota_tb_loop.sch \
               ota/ota_tb_swing.sch ota/ota_tb_slew.sch ota/ota_sizes.csv ota/ota_params.csv ota/ota_bench.tcl ota/ota_files.tcl spec/spec.tcl

.PHONY: ota-size ota-sch ota-sim ota-pexsim ota-faults-sim ota-datasheet ota-signoff

ota-size:
	tclsh ota/ota_size.tcl

ota-sch: build/ota/ota_lvs.spice
# the LVS reference: xschem's M-card netlist of the cell
build/ota/ota_lvs.spice: ota/ota.sch ota/ota.sym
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
# the benches that take the loop's swing, capacitors and step run again when those change
OTA_LOOP_SRC := loop/loop_sizes.csv loop/loop_files.tcl
$(filter build/ota/res/ota_swing_% build/ota/res/ota_slew_%,$(OTA_SCH_RES) $(OTA_PEX_RES)) \
  $(OTA_MC_RES) build/faults/lcas.txt: $(OTA_LOOP_SRC)

# planted fault on the schematic side: the cascodes' L cut to the kit minimum
ota-faults-sim: build/faults/lcas.txt
build/faults/lcas.txt: $(OTA_SRC) ota/ota_fault.tcl ota/ota_sch.tcl
	tclsh ota/ota_fault.tcl lcas

# the picture is a committed file: `make` redraws it, the test flow does not
ota-signoff: ota-drc ota-lvs ota-ring ota-pex

ota-datasheet:
	tclsh ota/ota_datasheet.tcl
