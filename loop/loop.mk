# The loop: sizing (loop_size.tcl writes committed sources; make regen reruns it), the
# behavioural view's parameters (collected from the OTA benches' records after the
# flow), the behavioural view's full sweep and its datasheet. Included by the top
# Makefile, with loop/beh.mk (the behavioural view's records).
.PHONY: loop-size loop-params loop-sweep

loop-size:
	tclsh loop/loop_size.tcl

# the committed parameter file from the typical corner's bench records
loop-params: build/ota/res/ota_swing_tt_sch.txt build/ota/res/ota_ac_tt_sch.txt build/ota/res/ota_slew_tt_sch.txt
	tclsh loop/beh_params.tcl

# the full amplitude sweep of both views, their peak SNDR, THD and DR, the datasheet
loop-sweep: beh-full
	tclsh loop/loop_sweep.tcl
