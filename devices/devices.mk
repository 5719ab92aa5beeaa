# Device tables (brief item 1). Included by the top Makefile; paths from the repo root.
# The 30 CSVs (2 devices x 5 MOS corners x 3 temperatures) are committed: `make tables`
# rewrites them, one ngspice process per table, side by side under make -j, and prints
# the time they took; `make plots` redraws devices/plots/ from them; `make devices-readme`
# rewrites devices/README.md (its figures come from the tables and from their checks,
# which it runs); `make tables-check` runs the device tests (independent simulations of
# every table at its own corner and temperature).

# The machine exports PDK=sky130A; the kit's .spiceinit would then load sky130A paths.
export PDK = ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

TABLE_JOBS := $(shell tclsh devices/char.tcl -jobs 2>/dev/null)
TABLE_STAMPS := $(TABLE_JOBS:%=build/tables/%.done)

.PHONY: tables tables-run tables-check plots devices-readme devices-release
# Always from scratch: the tables depend on the kit's models, which make cannot see.
tables:
	@rm -rf build/tables && mkdir -p build/tables
	@echo 'puts [expr {[clock milliseconds] / 1e3}]' | tclsh > build/tables/start
	@$(MAKE) --no-print-directory tables-run
	@tclsh devices/char.tcl -summary build/tables

tables-run: $(TABLE_STAMPS)
build/tables/%.done:
	@tclsh devices/char.tcl -job $* -stamp $@

plots:
	tclsh devices/plot.tcl

devices-readme:
	tclsh devices/readme.tcl

# the whole release: tables, their pictures, their page
devices-release: tables
	$(MAKE) plots devices-readme

tables-check:
	tclsh tests/run.tcl tests/test_devices.tcl
