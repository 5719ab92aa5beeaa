# The modulator at transistor level (dsm/): its records, their figures and spec rows,
# the agreement with the behavioural view, the planted Ci1 fault, the cost benchmark,
# the datasheet. Included by the top Makefile. Sizes and drawings are committed sources:
# `make regen` rewrites them (dsm/dsm_size.tcl, dsm/dsm_sch.tcl).
#   make dsm-records  one record a corner of the form at the peak-SNDR amplitude (short:
#                     4096-point FFT, 4160 cycles, tt ss_hot ff_cold; full: 16384 points,
#                     every corner): SNDR, SNR, THD, analog current, the spec rows
#   make dsm-agree    at tt, against the behavioural view on one stimulus and one set of
#                     noise samples: SNDR within 2 dB, states within 5 mV over the first
#                     64 cycles (a record of those cycles at ngspice's default tolerances,
#                     whose own drift stays far inside 5 mV). The noise is 30 times its
#                     level there, as the behavioural view's own agreement records have
#                     it: a 4096-point record's SNDR at true noise is quantization noise,
#                     whose realizations spread 5 dB between seeds of one view (71.7 to
#                     77.1 dB, seeds 1 to 7), so two views' records could not be told
#                     apart by a 2 dB gate; with the noise 30 times louder the SNDR
#                     measures the signal and noise paths both views share
#   make dsm-fault    Ci1 at half its units (tests/cases/faults/cint_sch.patch on a copy of
#                     the sources): its record must fail the SNDR row
#   make dsm-ron      the switches' on-resistance over their ranges at the form's corners,
#                     simulated and from the tables (dsm/dsm_ron.tcl)
#   make dsm-supply   64 cycles at tt with the bond wire's inductance on the references:
#                     the reference at the end of each integrating phase
#   make loop-bench   the transient's cost: time points, Newton iterations and minutes of
#                     one core per 1000 cycles, by view, setting and device group
#   make dsm-datasheet  dsm/dsm_datasheet.md from the records present
DSM_DIR := build/dsm
DSM_SRC := dsm/dsm.sch dsm/dsm_tb_tran.sch dsm/clk_ideal.sch $(wildcard dsm/*.sym dsm/sw_*.sch) \
           dsm/dsm_sizes.csv dsm/dsm_switches.csv dsm/dsm_sch.tcl \
           ota/ota_core.sch ota/ota_bias.sch ota/ota_cmfb.sch ota/ota_core.sym ota/ota_bias.sym ota/ota_cmfb.sym \
           loop/beh_run.tcl loop/beh_model.tcl loop/beh_noise.tcl loop/loop_model.tcl loop/loop_files.tcl \
           loop/loop_sizes.csv loop/beh_params.csv $(wildcard loop/va/*.va) loop/dsm_cmp.sym spec/spec.tcl
DSM_AGREE := tclsh dsm/dsm_agree.tcl
# the peak-SNDR amplitude of the loop's sizing
DSM_AMP := $(shell awk -F, '$$1=="amp_peak"{print $$2}' loop/loop_sizes.csv)
# The records of the figures are 4096 points in CI (16384 by make); the two records that
# only feed a gate are shorter in CI, where two cores run everything: the agreement's
# (its SNDR, at 30 times the noise, is the shared noise's, whose two views' figures
# differ by hundredths of a dB at any length) and the planted fault's (the loop overloads
# within a hundred cycles, 30 dB under the row) 2048 points, the shortest whose band
# holds a tone clear of DC and its harmonics (loop/spectrum.py)
ifeq ($(FORM),short)
DSM_N := 4096
DSM_BIN := 13
DSM_AGR_N := 2048
DSM_AGR_BIN := 7
DSM_FAULT_N := 2048
DSM_FAULT_BIN := 7
else
DSM_N := 16384
DSM_BIN := 53
DSM_AGR_N := $(DSM_N)
DSM_AGR_BIN := $(DSM_BIN)
DSM_FAULT_N := $(DSM_N)
DSM_FAULT_BIN := $(DSM_BIN)
endif
# a record: 64 cycles of start-up before the FFT's N
dsm_rec = -amp $(DSM_AMP) -bin $(2) -n $(1) -cycles $(shell echo $$(($(1) + 64))) -seed 1
DSM_REC := $(call dsm_rec,$(DSM_N),$(DSM_BIN))
# the SNDR agreement's stimulus: the records', the noise 30 times louder; the states'
# agreement: the first 64 cycles of the records' stimulus at the noise's true level (a
# noise source in series with a transistor OTA's input moves its gate's charge when it
# steps, 5 % of the step onto Ci1 at 30 times the noise, where the behavioural OTA has
# no input capacitance to move; at the true level that is 30 times smaller)
DSM_AGR := $(call dsm_rec,$(DSM_AGR_N),$(DSM_AGR_BIN)) -noisescale 30
DSM_HEAD := -amp $(DSM_AMP) -bin $(DSM_BIN) -n $(DSM_N) -cycles 64 -seed 1

DSM_RECORDS := $(foreach c,$(CORNERS),$(DSM_DIR)/rec/$(c)/figures.txt)
DSM_AGREEMENT := $(DSM_DIR)/agree/sndr_tt.txt $(DSM_DIR)/agree/states_tt.txt
DSM_FAULTS := build/faults/cint_sch.txt

.PHONY: dsm-size dsm-sch dsm-records dsm-agree dsm-fault dsm-ron dsm-supply dsm-datasheet loop-bench

dsm-size:
	tclsh dsm/dsm_size.tcl
dsm-sch:
	tclsh dsm/dsm_sch.tcl

dsm-records: $(DSM_RECORDS)
$(DSM_DIR)/rec/%/figures.txt: $(DSM_SRC) dsm/dsm_agree.tcl
	tclsh loop/beh_run.tcl -view sch -corner $* $(DSM_REC) -out $(@D)
	$(DSM_AGREE) figures $(@D)
# the behavioural view on the records' stimulus and noise
$(DSM_DIR)/beh/rec/figures.txt: $(DSM_SRC) dsm/dsm_agree.tcl
	tclsh loop/beh_run.tcl $(DSM_REC) -out $(@D)
	$(DSM_AGREE) figures $(@D)

dsm-agree: $(DSM_AGREEMENT)
$(DSM_DIR)/agree/sndr_tt.txt: $(DSM_DIR)/agree/sch/figures.txt $(DSM_DIR)/agree/beh/figures.txt
	$(DSM_AGREE) sndr $(DSM_DIR)/agree/sch $(DSM_DIR)/agree/beh $@
$(DSM_DIR)/agree/states_tt.txt: $(DSM_DIR)/head/sch/run.txt $(DSM_DIR)/head/beh/run.txt
	$(DSM_AGREE) states $(DSM_DIR)/head/sch $(DSM_DIR)/head/beh $@
$(DSM_DIR)/head/beh/run.txt: $(DSM_SRC)
	tclsh loop/beh_run.tcl $(DSM_HEAD) -out $(@D)
$(DSM_DIR)/agree/sch/figures.txt: $(DSM_SRC) dsm/dsm_agree.tcl
	tclsh loop/beh_run.tcl -view sch -corner tt $(DSM_AGR) -out $(@D)
	$(DSM_AGREE) figures $(@D)
$(DSM_DIR)/agree/beh/figures.txt: $(DSM_SRC) dsm/dsm_agree.tcl
	tclsh loop/beh_run.tcl $(DSM_AGR) -out $(@D)
	$(DSM_AGREE) figures $(@D)
$(DSM_DIR)/head/sch/run.txt: $(DSM_SRC)
	tclsh loop/beh_run.tcl -view sch -settings states $(DSM_HEAD) -out $(@D)

dsm-fault: $(DSM_FAULTS)
build/faults/cint_sch.txt: $(DSM_SRC) dsm/dsm_agree.tcl tests/cases/faults/cint_sch.patch tests/faults.tcl tcl/ilma/plant.tcl
	tclsh tests/faults.tcl cint_sch $(call dsm_rec,$(DSM_FAULT_N),$(DSM_FAULT_BIN))

dsm-ron: $(DSM_DIR)/ron.csv
$(DSM_DIR)/ron.csv: $(DSM_SRC) dsm/dsm_tb_ron.sch dsm/dsm_ron.tcl dsm/dsm_size.tcl
	tclsh dsm/dsm_ron.tcl $@ $(CORNERS)

dsm-supply: $(DSM_DIR)/package/run.txt
$(DSM_DIR)/package/run.txt: $(DSM_SRC)
	tclsh loop/beh_run.tcl -view sch -package -amp $(DSM_AMP) -bin $(DSM_BIN) -n $(DSM_N) -cycles 64 -seed 1 -out $(@D)

# the flow runs the records, the agreement, the fault and the switches' table beside the
# OTA's steps; the five long records first, so that the short steps fill the cores
flow: $(DSM_DIR)/rec/tt/figures.txt $(DSM_DIR)/agree/sch/figures.txt build/faults/cint_sch.txt $(DSM_RECORDS) \
      dsm-records dsm-agree dsm-fault dsm-ron

loop-bench: $(DSM_SRC) dsm/dsm_bench.tcl
	tclsh dsm/dsm_bench.tcl $(DSM_DIR)/bench

# the behavioural view's record on the records' stimulus, for the sheet's comparison
dsm-datasheet: dsm-supply loop-bench $(DSM_DIR)/beh/rec/figures.txt
	tclsh dsm/dsm_datasheet.tcl
