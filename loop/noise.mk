# The noise check the brief asks for (loop/noise_check.tcl): the OTA's input noise as the
# behavioural view sizes it, rebuilt as trrandom sources after setseed, run as a static
# transient and held against the OTA bench's .noise spectrum within 1 dB (our tolerance:
# the brief gives none). Included by the
# top Makefile (include loop/noise.mk).
#   make noise-check   build/ota/res/noise_check_tt.txt from the tt bench's record
#                      (two ngspice processes side by side, about 45 s)
NOISE_CHECK_SRC := loop/noise_check.tcl loop/beh_noise.tcl loop/loop_files.tcl loop/psd.py loop/beh_params.csv

.PHONY: noise-check
noise-check: build/ota/res/noise_check_tt.txt

# the bench writes its spectrum (.csv) and its figures (.txt) together; the .txt is
# make's name for both
build/ota/res/noise_check_%.txt: build/ota/res/ota_noise_%_sch.txt $(NOISE_CHECK_SRC)
	tclsh loop/noise_check.tcl -corner $*

# the flow leaves the record that tests/test_noise_check.tcl reads
flow: noise-check
