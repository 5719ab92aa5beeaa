# The brief's checklist (read by tcl/ilma/brief.tcl through spec/spec.tcl's `checklist`
# line): every numbered requirement, cell, bench, view, acceptance line, planted fault
# and hand-over view of ../shared/references/brief.txt, each with the evidence that marks
# it built. An item whose evidence does not hold stands in the not-met list.
#
#   item ID {kind K  brief "QUOTE"  what "WHAT"  evidence {LINES}  ?standins {SYMBOLS}?}
#
# QUOTE is the part of the brief's line the item answers, word for word
# (tests/test_brief.tcl holds every requirement, acceptance and fault line of the brief
# against these quotes). Evidence lines: `file PATH` (committed), `result PATH REGEX...`
# (written by a flow step under build/), `record ROW CORNER VIEW` (a figure the spec
# checker holds), `test GLOB` (test cases of the run, every one passed), `records DIR
# MIN` (every transistor record the run made under DIR, read from the record: at least
# MIN points). A cell's
# `standins` are the behavioural symbols that may stand in for it in a bench: each
# instance of one in a committed schematic outside the behavioural view is listed.
# Items not built yet name the folder their block will live in (dsm/, cmp/, clkgen/).
# The next release's third-order loop and chopped OTA are not this release's items.

# the behavioural view's own schematics: its models are the view, not stand-ins
behavioural loop/dsm_beh.sch loop/loop_tb_beh.sch

# ------------------------------------------------------------------ 1. device tables
item tables {kind requirement
    brief "Device tables first. Reproduce the characterization method from the course notes in Tcl and ngspice, for sg13_hv_nmos and sg13_hv_pmos."
    what "gm/ID tables of both hv devices by devices/char.tcl, every MOS corner and temperature"
    evidence {
        file devices/char.tcl
        file devices/sg13_hv_nmos.csv
        file devices/sg13_hv_pmos.csv
        test "devices: committed tables are what char.tcl writes now (all 30)"
        test "devices: sg13_hv_?mos mos_* C against independent simulations*"
    }}
item tables_sweep {kind requirement
    brief "Sweep current density log-spaced from 15 nA/um to 150 uA/um, ten points a decade."
    what "41 densities, 15 nA/um to 150 uA/um, ten a decade"
    evidence {
        file devices/char.tcl
        test "devices: every table sweeps 15 nA/um to 150 uA/um*"
    }}
item tables_lengths {kind requirement
    brief "Use L at 1, 2, 4 and 10 times the kit minimum, at a fixed Vds."
    what "four lengths from the kit minimum, one Vds per table"
    evidence {
        file devices/char.tcl
        test "devices: every table sweeps 15 nA/um to 150 uA/um*"
        test "table: lengths, and a lookup at a table point returns that point"
    }}
item tables_csv {kind requirement
    brief "Write CSV with the columns W,L,Id,Vgs,Vds,Vth,gm,gds,Cgg,Cgs,Csg,Cgd,Cdg,Cjd,Cjs,gmb,region."
    what "the brief's columns in every table"
    evidence {
        file devices/sg13_hv_nmos.csv
        test "devices: 30 tables, each with the brief's columns, columns line first"
    }}
item tables_plots {kind requirement
    brief "Plot gm/ID, gm/W, gm/gds, fT = gm/(2*pi*Cgg), Cgg/(WL), Cjd/W and Cjs/W against density, and Vth against L."
    what "the plots of the tables (gnuplot from Tcl)"
    evidence {
        file devices/plot.tcl
        file devices/plots/gmid_density.svg
        file devices/plots/gmw_density.svg
        file devices/plots/gmgds_density.svg
        file devices/plots/ft_density.svg
        file devices/plots/cggwl_density.svg
        file devices/plots/cj_density.svg
        file devices/plots/vth_l.svg
        test "plots: every picture is a plain SVG with its curves*"
        test "plots: the numbers drawn are the CSV rows' numbers*"
    }}
item tables_release {kind requirement
    brief "This release alone is useful to the group."
    what "the tables' release page"
    evidence {
        file devices/README.md
        test "devices: README.md is what readme.tcl writes now from the tables*"
        test "devices: the page's check figures (points, the fT range*"
    }}

# ------------------------------------------------------------------ 2. sizing and cells
item sizing {kind requirement
    brief "Size the modulator as code from those tables."
    what "every size of the loop and its cells from code reading the tables"
    evidence {
        file loop/loop_size.tcl
        file ota/ota_size.tcl
        test loop_size_fresh_run_is_committed
        test "ota sizes: the committed sizes, params and report are ota_size.tcl's output"
        test "ota sizing *: the tables' gm/ID, Vds, Vdsat and margin per device against the ac bench"
    }}
item loop_cell {kind cell
    brief "a single-bit, second-order switched-capacitor loop with cap_cmim sampling and integrating capacitors;"
    what "the modulator dsm at transistor level: switches, cap_cmim arrays, the two OTAs, comparator, clocks"
    evidence {
        file dsm/dsm.sch
        test "dsm sch: *"
    }}
item switches {kind cell
    brief "a single-bit, second-order switched-capacitor loop"
    what "the loop's switches, sized from the tables for the settling each capacitor needs"
    standins {dsm_sw.sym}
    evidence {
        file dsm/dsm_size.tcl
        test "dsm switches: *"
    }}
item ota_cell {kind cell
    brief "a fully differential folded-cascode OTA with switched-capacitor CMFB;"
    what "the OTA (ota_core, ota_bias, ota_cmfb under ota): schematic, layout, DRC, LVS"
    evidence {
        file ota/ota.sch
        file ota/ota_core.sch
        file ota/ota_bias.sch
        file ota/ota_cmfb.sch
        result build/ota/lvs.txt {^lvs match$}
        result build/ota/drc.txt {^drc_count 0$}
        test "ota rows: gain and phase margin recorded at every corner on both views"
    }}
item cmp_cell {kind cell
    brief "a dynamic comparator;"
    what "the dynamic comparator: schematic, benches, layout, DRC, LVS"
    standins {dsm_cmp.sym}
    evidence {
        file cmp/cmp.sch
        result build/cmp/lvs.txt {^lvs match$}
        test "cmp *"
    }}
item clkgen_cell {kind cell
    brief "a non-overlapping clock generator."
    what "the non-overlapping clock generator: schematic, benches, layout, DRC, LVS"
    standins {dsm_clkgen.sym dsm_and2.sym clk_ideal.sym}
    evidence {
        file clkgen/clkgen.sch
        result build/clkgen/lvs.txt {^lvs match$}
        test "clkgen *"
    }}
item target {kind requirement
    brief "Target fs 1.28 MHz, OSR 64, 10 kHz band."
    what "the loop's clock, oversampling ratio and band"
    evidence {
        file loop/loop_sizes.csv
        test "brief: the loop's clock, oversampling ratio and band are the brief's"
    }}

# ------------------------------------------------------------------ 3. behavioural view
item beh_view {kind view
    brief "Build the behavioural view in Verilog-A, compiled with OpenVAF."
    what "the behavioural view: loop/va compiled by OpenVAF, drawn in xschem"
    evidence {
        file loop/va/dsm_ota.va
        file loop/va/dsm_cmp.va
        file loop/dsm_beh.sch
        test "gate (1): noiseless*"
    }}
item beh_leak {kind view
    brief "integrator leak from finite gain"
    what "the model's finite gain against the OTA bench's gain over the swing"
    evidence {
        file loop/va/dsm_ota.va
        test "OTA model: DC gain*"
        test "behavioural OTA on the OTA's benches: *"
        test loop_leaky_integrator_settles_at_A_u
    }}
item beh_settling {kind view
    brief "GBW-limited settling"
    what "the model's unity-gain frequency against the OTA bench's, its settling residual against the transistor's"
    evidence {
        file loop/va/dsm_ota.va
        test "behavioural OTA on the OTA's benches: *"
        test "phase margin not held: the settling residual*"
    }}
item beh_slew {kind view
    brief "slew, output swing"
    what "the model's slew rate and output swing against the OTA benches'"
    evidence {
        file loop/va/dsm_ota.va
        test "behavioural OTA on the OTA's benches: *"
        test "behavioural OTA: planted output limit halved and slew rate*"
    }}
item beh_cmp_offset {kind view
    brief "comparator offset"
    what "the model comparator's offset, held by a static decision bench"
    evidence {
        file loop/va/dsm_cmp.va
        test "behavioural comparator *"
    }}
item beh_noise {kind view
    brief "kT/C and OTA noise"
    what "kT/C and OTA noise as seeded per-cycle samples, the same in both views"
    evidence {
        file loop/beh_noise.tcl
        test "noise: kT/C and white OTA noise at their variances*"
        test "gate (1) with noise*"
    }}
item beh_params {kind view
    brief "Parameters are read only from the transistor benches, never typed in by hand."
    what "every model parameter collected from a transistor bench record"
    evidence {
        file loop/beh_params.tcl
        file loop/beh_params.csv
        test beh_params_equal_their_bench_records
    }}

# ------------------------------------------------------------------ 4. benches
item benches_xschem {kind bench
    brief "Build benches in xschem:"
    what "every bench drawn in xschem and netlisted headless"
    evidence {
        file ota/ota_tb_ac.sch
        file loop/loop_tb_beh.sch
        test "sch files: the committed cells, symbols and benches equal a fresh generation"
        test "schematics: xschem's netlists of the drawings join the pins the script meant, no symbol missing"
    }}
item bench_probe {kind bench
    brief "OTA loop gain by a probe, phase margin and CMFB loop;"
    what "the OTA's loop gain and the CMFB loop by Middlebrook's probe"
    evidence {
        file ota/ota_tb_loop.sch
        file ota/ota_tb_cmloop.sch
        result build/ota/res/ota_loop_tt_sch.txt {^pm_lg }
        result build/ota/res/ota_cmloop_tt_sch.txt {^pm_cm }
        test "loop-gain probe: an ideal differential loop gives its analytic return ratio"
        test "ota * sch: the CMFB loop's gain and phase margin by the probe"
    }}
item bench_noise {kind bench
    brief ".noise, sizing trnoise sources that are checked against .noise on a static case;"
    what "the OTA's .noise bench and the transient-noise sources held against it"
    evidence {
        file ota/ota_tb_noise.sch
        file loop/noise_check.tcl
        result build/ota/res/noise_check_tt.txt {^verdict pass$}
        test "recorded check at tt*"
    }}
item bench_fft {kind bench
    brief "a coherent-sampled FFT;"
    what "coherent records and their spectra (numpy's FFT only)"
    evidence {
        file loop/spectrum.py
        file loop/loop_tb_beh.sch
        test "spectrum: SNR of a sine in white noise*"
        test "gate (3): noisy 4096-cycle records*"
    }}
item bench_dr {kind bench
    brief "DR from an amplitude sweep;"
    what "DR by a slope-1 fit to an amplitude sweep (behavioural view, make)"
    evidence {
        file loop/dr.tcl
        file loop/beh_datasheet.md
        test "dr: points on an exact slope-1 line give DR exactly*"
        test beh_datasheet_sweep_agrees_with_the_reference_loop
    }}
item bench_dr_transistor {kind bench
    brief "DR from an amplitude sweep;"
    what "DR of the transistor view from an amplitude sweep (make)"
    evidence {
        file dsm/dsm_dr.tcl
        file dsm/dsm_datasheet.md
        test "dsm dr: *"
    }}
item bench_corners {kind bench
    brief "corners from cornerMOShv and cornerCAP;"
    what "corners pairing the kit's MOS and CAP sections, loaded by every deck"
    evidence {
        file spec/spec.tcl
        test spec_corner_pairs_follow_the_kit
        test spec_decks_load_their_corner_pairs
    }}
item bench_mc {kind bench
    brief "30-run fixed-seed Monte Carlo in CI, and 300 runs by make."
    what "fixed-seed Monte Carlo: 30 runs in CI, 300 by make"
    evidence {
        file ota/ota_datasheet.md
        result build/ota/res/ota_mc_tt_sch.txt {^mc_runs (30|300)$}
        test "ota mc: the run count, and the same samples again from the same seed"
        test "datasheet: the full form's Monte Carlo count is the Makefile's, 300"
    }}

# ------------------------------------------------------------------ 5. layout
item layout_dsm {kind requirement
    brief "Lay out the whole modulator in Magic, one cell per file:"
    what "the modulator's layout, one Magic cell per file, DRC 0 and LVS match"
    evidence {
        file dsm/dsm_layout.tcl
        result build/dsm/drc.txt {^drc_count 0$}
        result build/dsm/lvs.txt {^lvs match$}
    }}
item layout_ota {kind requirement
    brief "Lay out the whole modulator in Magic, one cell per file:"
    what "the OTA's layout, one Magic cell per file, DRC 0 and LVS match per cell"
    evidence {
        file ota/ota_layout.tcl
        file ota/ota_bias_layout.tcl
        file ota/ota_cmfb_layout.tcl
        file ota/ota_top_layout.tcl
        test "layout ota*: kit DRC (main + extra + antenna rules, no density) counts 0"
        test "layout ota*: kit LVS matches with pins and device sizes*"
    }}
item layout_caps {kind requirement
    brief "capacitors in common centroid with dummies;"
    what "the loop's capacitor arrays in common centroid with dummies"
    evidence {
        file dsm/dsm_layout.tcl
        test "dsm layout: capacitor arrays in common centroid with dummies*"
    }}
item layout_rings {kind requirement
    brief "guard rings around the OTA, with a layout script that confirms each ring;"
    what "the OTA's guard rings and the script that confirms each"
    evidence {
        file ota/ring_check.py
        result build/ota/ring.txt {^ring pass$} {^selftest pass$}
        test "layout ota*: * p+ ring(s) and * n+ ring(s), closed, contacted, every gate inside"
    }}
item pex_ota {kind requirement
    brief "extract RC and re-simulate."
    what "the OTA extracted with RC and its rows simulated again"
    evidence {
        file ota/ota_pex.tcl
        result build/ota/pex.txt {^pex pass$}
        record ota_gain tt pex
        record ota_pm tt pex
    }}
item pex_dsm {kind requirement
    brief "extract RC and re-simulate."
    what "the modulator extracted with RC and simulated again (SNDR on the extraction)"
    evidence {
        file dsm/dsm_layout.tcl
        record sndr_peak tt pex
    }}

# ------------------------------------------------------------------ 6. hand-over views
item handover_symbol {kind handover
    brief "Hand-over views: symbol, LEF, Verilog-A, datasheet."
    what "the modulator's symbol (transistor view)"
    evidence {
        file dsm/dsm.sym
        test "dsm sch: *"
    }}
item handover_lef {kind handover
    brief "Hand-over views: symbol, LEF, Verilog-A, datasheet."
    what "the modulator's LEF, from its layout"
    evidence {
        file dsm/dsm.lef
        test "dsm lef: *"
    }}
item handover_va {kind handover
    brief "Hand-over views: symbol, LEF, Verilog-A, datasheet."
    what "the Verilog-A view"
    evidence {
        file loop/va/dsm_ota.va
        file loop/dsm_beh.sym
        test "gate (1): noiseless*"
    }}
item handover_datasheet {kind handover
    brief "Hand-over views: symbol, LEF, Verilog-A, datasheet."
    what "the modulator's datasheet, with its figures after extraction"
    evidence {
        file dsm/dsm_datasheet.md
        test "dsm datasheet: *"
        record sndr_peak tt pex
    }}

# ------------------------------------------------------------------ acceptance
item acc_gm {kind acceptance
    brief "Gm from the tables matches a finite difference of Id."
    what "gm of every table against a finite difference of Id"
    evidence {
        file devices/check.tcl
        test "devices: sg13_hv_?mos mos_* C against independent simulations*"
        test "devcheck fault: gm doubled is caught*"
    }}
item acc_ft {kind acceptance
    brief "fT matches the unity current-gain crossover from .ac."
    what "fT of every table against the .ac crossover"
    evidence {
        file devices/check.tcl
        test "devices: sg13_hv_?mos mos_* C against independent simulations*"
        test "devcheck fault: a table whose Cgg misses the overlaps*"
    }}
item acc_beh256 {kind acceptance
    brief "The noiseless behavioural model run against an ideal difference-equation loop in Tcl gives the same bitstream for 256 cycles."
    what "the behavioural view against the reference loop, 256 cycles, the same bits"
    evidence {
        file loop/beh_run.tcl
        file loop/loop_model.tcl
        test "gate (1): noiseless*"
    }}
item acc_agree_pex {kind acceptance
    brief "Behavioural and extracted transistor views, on the same stimulus, agree within 2 dB in SNDR and within 5 mV in integrator output over the first 64 cycles."
    what "the extracted transistor view against the behavioural view: 2 dB SNDR, 5 mV states"
    evidence {
        file dsm/dsm_agree.tcl
        file dsm/dsm_layout.tcl
        record sndr_peak tt pex
        test "dsm agreement pex: *"
    }}
item acc_records {kind acceptance
    brief "CI transistor records are 4096 cycles; full records run by make."
    what "4096-cycle transistor records of the modulator in CI, longer ones by make"
    evidence {
        file dsm/dsm.sch
        records build 4096
        test "dsm records: *"
    }}

# ------------------------------------------------------------------ planted faults
item fault_lcas {kind fault
    brief "cascode L cut to minimum, which must fail the gain row;"
    what "the cascodes at the kit minimum L fail ota_gain at every corner"
    evidence {
        file tests/cases/faults/lcas.patch
        result build/faults/lcas.txt {^caught yes$}
        test "ota fault: cascode L cut to the minimum fails the gain row at every corner"
    }}
item fault_cint {kind fault
    brief "integrating capacitor halved in layout, which LVS and SNDR must catch;"
    what "Ci1 halved in the layout, caught by LVS and the SNDR row"
    evidence {
        file dsm/dsm_layout.tcl
        result build/faults/cint_half.txt {^caught yes$}
        test "dsm fault: integrating capacitor halved*"
    }}
item fault_cmfb_open {kind fault
    brief "CMFB net opened;"
    what "the CMFB's output net opened, in the schematic and in the layout"
    evidence {
        file tests/cases/faults/cmfb_open_sch.patch
        file tests/cases/faults/cmfb_open.patch
        result build/faults/cmfb_open_sch.txt {^caught yes$}
        result build/faults/cmfb_open.txt {^caught yes$}
        test "ota fault: the CMFB's output opened fails the CMFB bench at every corner"
        test "layout fault cmfb_open: caught by lvs"
    }}
item fault_spacing {kind fault
    brief "a spacing cut, which DRC must catch;"
    what "a spacing cut in the OTA core's layout, caught by DRC"
    evidence {
        file tests/cases/faults/spacing.patch
        result build/faults/spacing.txt {^caught yes$}
        test "layout fault spacing: caught by drc"
    }}
item fault_beh_gain {kind fault
    brief "behavioural integrator gain off by 10%, which the agreement test must catch."
    what "the behavioural view's first integrator 10 % high, caught by the agreement gate"
    evidence {
        file tests/cases/faults/beh_gain1.patch
        test "gate (2): the planted fault*"
    }}
item fault_missize {kind fault
    brief "a key device mis-sized"
    what "an OTA input device narrow in the layout, caught by LVS"
    evidence {
        file tests/cases/faults/missize.patch
        result build/faults/missize.txt {^caught yes$}
        test "layout fault missize: caught by lvs"
    }}
item fault_short_open {kind fault
    brief "a net shorted or opened in the layout"
    what "two nets shorted and a net opened in the OTA's layout, caught by LVS"
    evidence {
        file tests/cases/faults/short.patch
        file tests/cases/faults/open.patch
        result build/faults/short.txt {^caught yes$}
        result build/faults/open.txt {^caught yes$}
        test "layout fault short: caught by lvs"
        test "layout fault open: caught by lvs"
    }}

# ------------------------------------------------------------------ the CI paragraph
item ci_spec_table {kind ci
    brief "a test compares SDC, derates, limits and corner-RC pairs with the spec's values"
    what "the spec table against the brief's figures, and each deck's corner pair against the table"
    evidence {
        file spec/spec.tcl
        test spec_every_brief_row_present_with_its_figure_sense_kind
        test spec_no_limit_eased
        test spec_decks_load_their_corner_pairs
    }}
item ci_nokit {kind ci
    brief "A test of an unknown kit calls it nokit."
    what "an unknown kit reported nokit, by every script"
    evidence {
        file tcl/ilma/kit.tcl
        test "kit: PDK=nokit (a kit ILMA does not know) reports nokit"
    }}
