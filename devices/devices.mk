# Device tables (brief item 1). Included by the top Makefile; paths from the repo root.
# The CSVs are committed: `make tables` rebuilds them (about a second, one ngspice run
# per device), `make tables-check` holds them against independent simulations and
# checks that the committed files are the ones char.tcl writes now.

# The machine exports PDK=sky130A; the kit's .spiceinit would then load sky130A paths.
export PDK = ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

DEVICE_TABLES := devices/sg13_hv_nmos.csv devices/sg13_hv_pmos.csv

.PHONY: tables tables-check
tables:
	tclsh devices/char.tcl -out devices

tables-check:
	tclsh tests/run.tcl tests/test_devices.tcl
