# The behavioural view of the loop (loop/va, loop/dsm_beh.sch) beside the reference loop
# (loop::run). Included by the top Makefile; every record goes to build/loop/beh.
#   make beh-sch     the xschem symbols, schematics and pictures from loop/dsm_beh_sch.tcl
#   make beh-short   the CI-size records (tests/test_beh.tcl runs its own): 256 cycles
#                    noiseless, with noise, with the planted fault, one noisy 4096-cycle
#                    SNDR record; their table against loop::run
#   make beh-full    65536-cycle records over an amplitude sweep, noise at its true level;
#                    their SNDR against loop::run's. About 15 s of one core per 1000 cycles
#                    each: make -j runs the amplitudes side by side
#   make beh-bench   run times of the behavioural view and the Tcl loop, 4096 and 65536
#                    cycles (a benchmark, not a test)
#   make beh-ota     the behavioural OTA (the loop's dsm_ota card) on the transistor OTA's
#                    benches swing, ac and slew at tt (ota/ota_bench.tcl BENCH tt beh), a
#                    second or two each: build/ota/res/ota_BENCH_tt_beh.txt, held against
#                    the parameters and their records by tests/test_beh.tcl's gate
#                    (loop::beh::ota_items)
BEH_DIR := build/loop/beh
BEH_RUN := tclsh loop/beh_run.tcl
BEH_SRC := $(wildcard loop/va/*.va) $(wildcard loop/dsm_*.sym) loop/dsm_beh.sch loop/loop_tb_beh.sch \
           loop/beh_run.tcl loop/beh_model.tcl loop/beh_noise.tcl loop/loop_model.tcl \
           loop/loop_files.tcl loop/loop_sizes.csv loop/beh_params.csv
# the short form: -6 dBFS on bin 13 of 4096; noise scaled 30 x where it is on (see
# tests/test_beh.tcl: the SNDR then measures the noise paths both models share)
BEH_SHORT := -amp -6 -bin 13 -n 4096
# the long form: bin 113 of 65536 (2.2 kHz), 256 cycles of start-up left out; the
# amplitudes span the slope-1 region for the DR fit (loop::dr), the peak and overload
BEH_FULL_AMPS ?= -80 -70 -60 -50 -40 -30 -20 -10 -6 -4 -3
BEH_FULL_N := 65536
BEH_FULL_CYCLES := 65792

.PHONY: beh-sch beh-short beh-full beh-bench beh-ota

BEH_OTA_RES := $(foreach b,swing ac slew,build/ota/res/ota_$(b)_tt_beh.txt)
beh-ota: $(BEH_OTA_RES)
build/ota/res/ota_%_tt_beh.txt: ota/ota_tb_%.sch ota/ota.sym ota/ota_bench.tcl ota/ota_params.csv ota/ota_files.tcl spec/spec.tcl \
        loop/va/dsm_ota.va loop/dsm_beh.sch loop/beh_model.tcl loop/beh_noise.tcl loop/loop_files.tcl \
        loop/loop_model.tcl loop/loop_sizes.csv loop/beh_params.csv
	tclsh ota/ota_bench.tcl $* tt beh

# the flow leaves the behavioural OTA's records beside the transistor OTA's
flow: beh-ota

beh-sch:
	tclsh loop/dsm_beh_sch.tcl

beh-short: $(foreach r,nominal noisy sndr,$(BEH_DIR)/short/$(r)/compare.txt) build/faults/beh_gain1.txt
	$(BEH_RUN) -summary $(BEH_DIR)/short

$(BEH_DIR)/short/nominal/compare.txt: $(BEH_SRC)
	$(BEH_RUN) -cycles 256 $(BEH_SHORT) -noiseless -out $(@D)
	$(BEH_RUN) -compare $(@D)
$(BEH_DIR)/short/noisy/compare.txt: $(BEH_SRC)
	$(BEH_RUN) -cycles 256 $(BEH_SHORT) -seed 3 -noisescale 30 -out $(@D)
	$(BEH_RUN) -compare $(@D)
# the planted integrator gain, 10 % high, on a copy of the sources (tests/faults.tcl)
build/faults/beh_gain1.txt: $(BEH_SRC) tests/cases/faults/beh_gain1.patch tests/faults.tcl tcl/ilma/plant.tcl
	tclsh tests/faults.tcl beh_gain1 -cycles 256 $(BEH_SHORT) -noiseless
$(BEH_DIR)/short/sndr/compare.txt: $(BEH_SRC)
	$(BEH_RUN) -cycles 4160 $(BEH_SHORT) -seed 1 -noisescale 30 -out $(@D)
	$(BEH_RUN) -compare $(@D)

beh-full: $(foreach a,$(BEH_FULL_AMPS),$(BEH_DIR)/full/a$(a)/compare.txt)
	$(BEH_RUN) -summary $(BEH_DIR)/full

$(BEH_DIR)/full/a%/compare.txt: $(BEH_SRC)
	$(BEH_RUN) -cycles $(BEH_FULL_CYCLES) -amp $* -bin 113 -n $(BEH_FULL_N) -seed 1 -out $(@D)
	$(BEH_RUN) -compare $(@D)

# the benchmark prints its times; make runs it again only when a source changed
beh-bench: $(BEH_DIR)/bench/bench.txt
	@cat $<
$(BEH_DIR)/bench/bench.txt: $(BEH_SRC)
	$(BEH_RUN) -bench $(BEH_DIR)/bench
