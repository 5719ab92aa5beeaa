# ILMA: a second-order switched-capacitor delta-sigma modulator on IHP SG13G2.
# `make help` lists the targets. Everything generated lands in build/ (ignored).

# The machine exports PDK=sky130A; every tool here must see our kit.
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

# FORM=full (make) or short (make test, CI): 300 or 30 Monte Carlo runs.
FORM ?= full
ifeq ($(FORM),short)
MC_RUNS := 30
else
MC_RUNS := 300
endif
# the corners of the specification table (spec/spec.tcl) that this form runs
CORNERS := $(shell tclsh spec/check.tcl -corners $(FORM))

# make and make test use the machine's cores unless a -j is given: the flow's steps are
# independent ngspice runs of one thread each
NPROC := $(shell nproc 2>/dev/null || echo 2)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(NPROC)
endif

.DEFAULT_GOAL := all
.PHONY: all help setup regen flow test report clean

include devices/devices.mk
include ota/ota.mk
include ota/layout.mk
include loop/loop.mk
include loop/beh.mk
include loop/noise.mk
include dsm/dsm.mk

help:
	@echo "make            full job: regenerate tables, sizes and schematics, then flow, report, datasheet"
	@echo "make test       the tests (CI): the short flow from the committed sources, then tests/run.tcl"
	@echo "make setup      install the Debian packages the flow uses (gnuplot-nox, patch, tcllib, python3-numpy); name missing EDA tools"
	@echo "make regen      device tables, their plots and page, OTA and loop sizing, schematics and benches from their scripts"
	@echo "make flow       benches at every corner, Monte Carlo, layout, DRC, LVS, extraction, faults"
	@echo "make report     spec report (build/report/spec.md) and the not-met list"
	@echo "make tables     the 30 device tables (devices/), timed  make tables-check  their tests"
	@echo "make plots      devices/plots/*.svg                  make devices-readme devices/README.md"
	@echo "make ota-size   OTA sizing from the tables           make ota-sch       xschem LVS netlist of the four cells"
	@echo "make ota-sim    OTA benches (schematic view)         make ota-pexsim    benches on the extraction"
	@echo "make ota-layout / ota-drc / ota-lvs / ota-ring / ota-pex / ota-png / ota-faults / ota-cases"
	@echo "make ota-datasheet   ota/ota_datasheet.md and its plots from the latest results"
	@echo "make noise-check     the OTA's noise as trrandom sources, a static transient against .noise (1 dB)"
	@echo "make loop-size  the loop's sizing, system note and plots (loop/loop_note.md)"
	@echo "make loop-params     loop/beh_params.csv from the OTA bench records"
	@echo "make beh-short  the behavioural view against the reference loop, CI-size records"
	@echo "make beh-full   full records over the amplitude sweep (long: about 15 min a record)"
	@echo "make loop-sweep      peak SNDR, THD, DR of both views and loop/beh_datasheet.md"
	@echo "make beh-bench  benchmark: behavioural view and Tcl loop, 4096 and 65536 cycles"
	@echo "make beh-ota    the behavioural OTA on the OTA's swing, ac and slew benches (view beh)"
	@echo "make dsm-size / dsm-sch   the modulator's switches and drawings (committed sources)"
	@echo "make dsm-records     transistor records at the form's corners: SNDR, SNR, THD, current, spec rows"
	@echo "make dsm-agree  the transistor view against the behavioural view (SNDR 2 dB, states 5 mV)"
	@echo "make dsm-fault  Ci1 halved (a patch on a copy of the sources): its record must fail the SNDR row"
	@echo "make dsm-ron    the switches' on-resistance over their ranges at the corners, simulated and from the tables"
	@echo "make dsm-supply 64 cycles with the bond wire's inductance on the references: the reference at each phase end"
	@echo "make loop-bench the transient's cost by view, setting and device group (a benchmark)"
	@echo "make dsm-datasheet   dsm/dsm_datasheet.md from the records present"
	@echo "make clean      remove build/"
	@echo "FORM=short      the three corners of the rows and 30 Monte Carlo runs (full: every corner, 300 runs)"

# The behavioural view's parameters come from the flow's bench records, and its full
# sweep runs on those parameters: flow, then loop-params, then the sweep. setup runs
# before the rest, not beside it: on a fresh machine regen's plots need its gnuplot.
all: setup
	$(MAKE) regen
	$(MAKE) flow
	$(MAKE) loop-params
	$(MAKE) beh-short beh-bench loop-sweep
	$(MAKE) ota-png ota-datasheet dsm-datasheet report

# Debian packages the flow uses beyond the machine's EDA tools: gnuplot draws the
# pictures, patch plants the faults on copies of the sources (tcl/ilma/plant.tcl), tcllib
# reads and writes CSV (tcl/ilma/csv.tcl), numpy takes the spectra (loop/spectrum.py). The EDA tools themselves
# (ngspice, xschem, Magic, KLayout) come with the machine; setup says which is missing.
# tclsh reading a script on stdin exits 0 after an error, hence the explicit exit.
setup:
	@for t in tclsh ngspice xschem magic klayout; do command -v $$t >/dev/null || echo "missing tool: $$t"; done
	@[ -x "$(PYTHON_EXE)" ] || echo "missing: PYTHON_EXE=$(PYTHON_EXE) (the kit's run_drc.py and run_lvs.py need its klayout module)"
	@debs=""; \
	  command -v gnuplot >/dev/null || debs="$$debs gnuplot-nox"; \
	  command -v patch >/dev/null || debs="$$debs patch"; \
	  echo 'exit [catch {package require csv}]' | tclsh >/dev/null 2>&1 || debs="$$debs tcllib"; \
	  python3 -c 'import numpy' >/dev/null 2>&1 || debs="$$debs python3-numpy"; \
	  [ -z "$$debs" ] || { echo "installing$$debs"; \
	  (apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$debs) >/dev/null 2>&1 \
	  || echo "could not install$$debs"; }

# Committed files that scripts write: rebuilt only here, so that the tests can hold the
# committed copies against a fresh run.
regen: tables
	$(MAKE) plots devices-readme
	tclsh ota/ota_size.tcl
	tclsh ota/ota_sch.tcl
	tclsh ota/ota_tb.tcl
	tclsh ota/ota_svg.tcl
	tclsh loop/loop_size.tcl
	tclsh loop/dsm_beh_sch.tcl
	tclsh dsm/dsm_size.tcl
	tclsh dsm/dsm_sch.tcl

flow: ota-sim ota-signoff ota-pexsim ota-faults-sim ota-faults ota-cases

report:
	tclsh spec/check.tcl

# The short flow runs with -k so that one broken step still leaves the others' results
# for the tests, which fail on whatever is missing. The checksums of every tracked file,
# taken before the flow, let the test runner name, after every test, any committed file
# the short flow or a test rewrote (tests/run.tcl -tracked); find stands in for git where there is no .git.
TRACKED_SUMS = { if git rev-parse --is-inside-work-tree >/dev/null 2>&1; \
	  then git ls-files -z; \
	  else find . \( -path ./build -o -path ./.git \) -prune -o -type f -print0; fi; } \
	  | xargs -0 sha256sum
test: setup
	@mkdir -p build/test
	@$(TRACKED_SUMS) > build/test/tracked.before || echo "(a tracked file is missing from the working tree; the list holds the others)"
	-$(MAKE) -k FORM=short flow
	FORM=short tclsh tests/run.tcl -tracked build/test/tracked.before

clean:
	rm -rf build
