# ILMA

A second-order, single-bit switched-capacitor delta-sigma modulator on the IHP SG13G2
open kit (3.3 V devices `sg13_hv_nmos` / `sg13_hv_pmos`, `cap_cmim`), fs 1.28 MHz,
OSR 64, 10 kHz band, for a bridge-sensor readout. The brief is
`../shared/references/brief.txt`; the binding figures are in `spec/spec.tcl`.

## Two commands

On a fresh machine of this project's kind (the EDA tools and the kit come with it;
both commands first run `make setup`, which installs the Debian packages the flow uses,
`gnuplot-nox`, `patch`, `tcllib` and `python3-numpy`, and names any missing tool):

    make          # the main job: tables, sizing, schematics, every bench at every corner,
                  # 300-run Monte Carlo, layout, DRC, LVS, extraction, faults, the loop's
                  # behavioural view over its full amplitude sweep, the modulator's
                  # transistor records at every corner, report, datasheets
    make test     # the tests: the short flow (30 Monte Carlo runs, 4096-cycle transistor
                  # records at tt, ss_hot, ff_cold) from the committed sources, then
                  # tests/run.tcl, the not-met list and "N passed, N failed"

Both use every core of the machine unless a `-j` is given (`make -j2 test` is what CI
runs); tests/run.tcl runs its test files side by side as well (`TEST_JOBS` overrides).

Times, measured on this machine: `.ci/run` on two cores (a fresh clone, `HOME` an empty
folder, `taskset -c 0,1`, 592 tests) took 38 min 2 s with the machine otherwise idle, and
40 min 16 s on an earlier commit of the same change while a full `make` ran on the
machine's other six cores; on commit e503e24 (the same sources), on a freshly booted idle
machine, 42 min 30 s (592 passed, 0 failed); earlier commits took 42 to 67 min here, this machine's speed
varies that much: on commit f9c040b (660 tests) it took 80 min 58 s (660 passed, 0 failed)
on a day when one core ran the records' setting 2.5 times slower than the benchmark below
(128 cycles at tt in 47.6 s against 18.8 s, the same 107 time points a cycle), its
4096-point records 24 min each (81 min over 2.5 is about 32 min; the landing CI ran
the 593 tests of 4de6f43 in 34 min 51 s). In the
42 min 30 s run CI's
three 4096-point transistor records took 12 to 12.5 min of one core each and its two
2048-point ones (the agreement's, the Ci1 fault's) 5 to 6.5 min (15 to 27 min a 4096-point
record when the machine is loaded); the rest of the flow (the OTA's benches on both
views, the sign-off, its cases and the planted faults' copies, the behavioural records)
fills the cores beside them, and the test files then run two at a time. `make loop-bench`
prints what a record costs by setting and device group (`dsm/dsm_datasheet.md`).
`make` from a clean clone took 2 h 21 min 45 s on six cores (`taskset -c 2-7`, so make
-j6; 11 h 37 min of CPU), exit 0: the flow first, about 92 min, of which the nine
16384-cycle transistor records (the seven corners, the agreement's and the Ci1 fault's)
take 39 to 49 min of one core each beside the OTA's flow at all seven corners with 300
Monte Carlo runs, the layout, its sign-off and the faults; then the behavioural view's
sweep, about 45 min (11 records of 65536 cycles and the benchmark's, 20 to 22 min of one
core each); then the datasheets and the report, about 5 min. The phases run one after
another because the sweep takes the parameters `make loop-params` collects from the
flow's bench records.

`make help` lists the other targets. Everything generated goes to `build/` (ignored).
`make test` rewrites no committed file: it lists their checksums before the short flow
and the test runner, after the last test, names any that changed; a datasheet from anything short of a complete `make`
goes to `build/ota/ota_datasheet.md`, so the committed one always shows the full form.
`PDK=ihp-sg13g2` is exported by the Makefile; a script run against any other kit (the
machine says `sky130A`) stops with one line starting `nokit` and exit code 2, before it
reads or writes anything: every Tcl script, in tclsh or in Magic, enters through
`ilma::main`, which holds the kit first (tests/test_kit.tcl runs each of them under
`PDK=nokit`, and holds that no committed file changed). The Python helpers
(`loop/spectrum.py`, `loop/psd.py`, `ota/pex_cap.py`, `ota/ring_check.py`) read no kit
setting: they work on the files a Tcl script, which has held the kit, names. A test
run against it reports `NOKIT`, the only result that is neither pass nor fail, and only
while `PDK` names no kit of ours: with `PDK=ihp-sg13g2` the kit must be there, and a
`nokit` (a `PDK_ROOT` without the kit, say) fails the test with the same one line. A test
has no other way out: a case that returns, breaks or continues before its end fails.
Any other mistake (an unknown bench, corner or view, a damaged row of a CSV file) is one
line on stderr, naming the valid names or the file, line and column, and exit code 1.

## Where to look first

- `loop/loop_note.md`: the loop's system note: topology, coefficients and scaling,
  capacitors, clock plan, what the loop asks of the OTA and the comparator, the noise
  budget; the first milestone's decision on every row is in `spec/spec.tcl`.
- `loop/beh_datasheet.md`: the behavioural view (Verilog-A), its parameters from the
  benches, and its agreement with the reference loop over the amplitude sweep.
- `ota/ota_datasheet.md`: the OTA core, its figures at every corner before and after
  extraction, their independent checks, Monte Carlo, layout and planted faults.
- `dsm/dsm_datasheet.md`: the modulator at transistor level: schematic, switches, its
  records' SNDR and current at the corners beside the behavioural view, the agreement of
  the two views, the Ci1 fault, what it asks of its supply, what a record costs;
  `dsm/dsm_sizing.md`: the switches' sizing and the common modes.
- These three datasheets come from runs CI does not repeat (the full form's corners and
  Monte Carlo count, the 65536-cycle sweep, the 16384-point records). Each ends with "The
  run these figures come from": every record `make` runs for it, with the fingerprint of
  what that record simulated (its deck and netlist, the model files it loaded, its noise
  samples; on the extraction, the layout and script it names as made from;
  `tcl/ilma/records.tcl`). `make test` rebuilds each fingerprint from the
  committed sources without simulating (the runners' deck-only modes) and fails on a
  page that a moved model, parameter, netlist, stimulus or noise sample has left stale;
  then `make` must write it again.
- `devices/README.md`: the device tables' release page, with its plots in `devices/plots/`.
- `build/report/spec.md` after a run: every row of `spec/spec.tcl` at each corner and view.
- the not-met list that `make test` prints before "N passed, N failed": the binding rows
  not met yet, the behavioural parameters without a bench behind them, every item of the
  brief not built yet (`spec/brief_items.tcl`: each requirement, cell, bench, view,
  acceptance line, planted fault and hand-over view, with the evidence that marks it
  built) and every stand-in a schematic still uses in place of a brief cell. It is empty
  only when all are built and met.
- the brief and the course notes: `../shared/references/` beside the project
  (`INDEX.md` names them).

## Layout of the repository

| folder | what |
|---|---|
| `tcl/ilma/` | the shared Tcl package: kit set-up and the `nokit` guard (`kit.tcl`), run folders with the kit's `.spiceinit` plus `set num_threads=1`, ngspice and xschem runs and their results (`run.tcl`), CSV (`csv.tcl`), xschem schematic writer (`sch.tcl`), gm/ID lookup (`table.tcl`), spec checker and not-met list (`spec.tcl`), the brief's checklist and its evidence (`brief.tcl`), test harness (`test.tcl`), copies of the sources with a planted fault (`plant.tcl`) |
| `spec/` | `spec.tcl`, the specification table (every row of the brief, binding and stretch, corners and their MOS/CAP pairs); `brief_items.tcl`, the brief's checklist; `check.tcl` writes the report and prints the not-met list |
| `devices/` | gm/ID characterization (`char.tcl`) and its 30 tables: 2 devices x the 5 MOS corners of the kit's `cornerMOShv.lib` x -40, 27 and 85 C, tt at 27 C in `devices/<dev>.csv`, the rest in `devices/corners/`; plots in `devices/plots/` drawn by `plot.tcl` (gnuplot from Tcl); `README.md`, the release page |
| `loop/` | the loop: reference loop (`loop_model.tcl`), sizing by code (`loop_size.tcl` -> `loop_sizes.csv`, `loop_note.md`, `plots/`), spectra (`spectrum.py`, numpy's FFT only) and the DR fit (`dr.tcl`), the behavioural view (`va/*.va`, `dsm_beh.sch`, symbols, `beh_run.tcl`), its parameters (`beh_params.tcl` -> `beh_params.csv`), its sweep and datasheet (`loop_sweep.tcl`) |
| `ota/` | the OTA (cells ota_core, ota_bias, ota_cmfb, top ota): sizing (`ota_size.tcl` -> `ota_sizes.csv`, the one source of sizes, read by every tclsh script through `ota::sizes` in `ota_files.tcl`, so a damaged row is refused alike everywhere), drawn schematics and symbols, benches `ota_tb_*.sch`, their pictures `svg/`, bench runner, layouts, sign-off, extraction and the layout's own capacitance estimate (`pex_cap.py`), datasheet |
| `dsm/` | the modulator at transistor level: switch sizing and common modes (`dsm_size.tcl` -> `dsm_switches.csv`, `dsm_sizes.csv`, `dsm_sizing.md`), the drawing (`dsm_sch.tcl` -> `dsm.sch`, `dsm.sym`, one switch cell a size `sw_*.sch`, the clock generator's stand-in `clk_ideal.sch`, the benches `dsm_tb_tran.sch` and `dsm_tb_ron.sch`, pictures `svg/`), the switches' bench (`dsm_ron.tcl`), the records' figures and agreement gates (`dsm_agree.tcl`), the cost benchmark (`dsm_bench.tcl`), the datasheet (`dsm_datasheet.tcl`); the records themselves run through `loop/beh_run.tcl -view sch` |
| `tests/` | `run.tcl` and `test_*.tcl`; `faults.tcl`, the planted faults' driver, and their patches in `tests/cases/faults/`; inputs the project writes in `tests/cases/`, files from elsewhere in `tests/fixtures/` (`brief.txt`, a verbatim copy of the brief for a clone with no `shared/` beside it; a test holds the two equal where both are there) |

## Flow of the OTA

The OTA is a top cell `ota` (pins vdd vss inp inn outp outn iref vocm phi1 phi1b phi2
phi2b) of three cells, each with its schematic, symbol and layout: `ota_core` (fully
differential folded cascode, PMOS input), `ota_bias` (every gate bias from the one
reference current on `iref`: mirrors, replicas and stacked diodes for wide-swing
cascode gates) and `ota_cmfb` (Castello's switched-capacitor CMFB on the loop's two
phases, cap_cmim and hv switches).

1. `devices/char.tcl` characterizes both devices (41 densities x 4 lengths, fixed Vds) at
   each MOS corner and temperature: `make tables` runs the 30 tables side by side and
   prints the time they took (about 3 s of one core).
2. `ota/ota_size.tcl` reads the tables and the loop's capacitors and sizes every device
   of the three cells from a gm/ID, an L and a current per role; it writes
   `ota_sizes.csv` (one table, a `cell` column), `ota_params.csv` (bench values and the
   OTA's design targets), `ota_hand.csv` and `ota_sizing.md` (hand analysis: gain, the
   cascode fault's gain, folding pole and the CMFB capacitor that holds the phase margin
   at the loop's smallest load, noise, offset, and each device's Vds margin at ss 85 C
   and ff -40 C from the tables, a warning that a test holds against the benches).
3. `ota/ota_sch.tcl` and `ota/ota_tb.tcl` draw the four cells and the nine benches with
   wires, devices in the textbook arrangement, labels only for ports and far nets
   (`ilma::sch`: device, wire, path, a connectivity check that refuses a drawing whose
   wires do not make the table's nets); `ota/ota_svg.tcl` writes their pictures
   (`ota/svg/`). xschem netlists them headless (`ilma::xschem`).
4. `ota/ota_bench.tcl BENCH CORNER VIEW` wraps a bench netlist with the corner's model
   sections and an ngspice control script, runs it in its own folder under `build/run/`,
   and records the figures against the spec table. The benches: `ac` (open-loop gain,
   UGF, phase margin into the loop's smallest load), `dc` (gain by a central
   difference), `loop` (Middlebrook loop gain), `tran` (supply current), `swing` (a DC
   servo holds the output across the loop's swing; the least incremental gain there is
   the `ota_gain` row), `slew` (the first integrator's largest step), `noise`
   (input-referred spectrum, white floor, 1/f corner, 20 Hz..10 kHz total, each device's
   share), `psrr` (supply to output at 1 kHz, worst of the Monte Carlo samples), `cmfb`
   (the clocked CMFB from a start 0.3 V off: output common-mode error and the cycles it
   takes), `cmloop` (the CMFB loop broken between the cells by a probe: loop gain and
   phase margin), `mc` (Monte Carlo: offset and each sample's least gain over the
   swing; each sample's offset is held against the offset its own drawn deviations
   predict through each device's measured sensitivity, `ota/ota_offset.tcl`, so a 10 %
   error in the bench or in the hand figure fails on 30 samples). The switched-capacitor CMFB's node has no DC value in an operating point: the
   benches other than `cmloop` add, inside the cell and only in the run folder, a
   0.1 uS pull of that node to the steady state the clocked CMFB keeps
   (`ota::cmfb_hold`); the `cmfb` bench releases it after time 0 and checks that state
   against the clocked circuit.
5. `ota/ota_layout.tcl` (core), `ota/ota_bias_layout.tcl`, `ota/ota_cmfb_layout.tcl` and
   `ota/ota_top_layout.tcl` draw the cells in Magic from `ota_sizes.csv` (matched
   devices interleaved with dummies, PMOS in n-wells inside n+ rings, each cell inside a
   p+ ring, common procedures in `ota/lay_lib.tcl`); `ota/signoff.tcl` runs the kit's
   KLayout DRC and LVS against xschem's netlist for the top and each cell, the ring
   check (`ota/ring_check.py`), Magic's RC extraction of the top (`ota/ota_pex.tcl`); the
   benches run again on the extraction. The planted layout faults run the same steps on patched copies of
   the sources (see Planted faults). DRC runs every deck of the kit's
   `run_drc.py` but density: main, the extra rules (`sg13g2_maximal`) and the antenna
   rules (`--antenna`: Ant.a .. Ant.i); density and fill belong to a finished tile, the
   brief's one exception for a lone block. Each result file names the decks that ran
   (`decks`), and the gate refuses one that misses any of the three. The items are
   counted in the one report `run_drc.py` merges from its decks. LVS also holds each
   `.subckt` line of the reference against the cell's xschem symbol (`ota/CELL.sym`), the
   pin order every user instantiates the cell by: the kit matches the top's ports by name,
   so two ports exchanged in the top's line would pass it. `make ota-cases`
   (`tests/signoff_cases.tcl`) plants the sign-off's cases past its limits on copies of
   the layout and the reference and runs them through the same DRC and LVS steps.
   The extraction's netlist holds each capacitance of Magic's extraction
   once: extresist also writes every coupling of a net it splits onto the net's resistor
   nodes as capacitance to the substrate, which ext2spice put beside the coupling itself
   (2.27 pF of C cards for the 1.07 pF extracted); the script sets those copies to 0.
   The sign-off then holds the extraction's capacitance against an estimate made from
   the GDS alone (`ota/pex_cap.py`: KLayout's LayoutToNetlist and Region operations;
   each conductor's area, fringe and sidewall per net times the nominal coefficients of
   the kit's Magic extraction rules, `ihp-sg13g2-extract.tech`, checked against hand
   figures by its `--selftest`): every named net's C cards (a coupling counting on both
   of its nets) within 0.6..1.4 of its estimate and the total within 0.7..1.0
   (`sign::cap_limits`, measured 0.71..1.18 and 0.85 on the flow's own extraction), or
   `build/ota/pex.txt` fails. tests/test_layout.tcl runs the case c-pex-caps (the script
   copied with `ext2spice cthresh 5`, 41 of 208 capacitors kept) and the extraction
   before the mend through the same step; both must fail, the flow's own pass.
   The extraction reads the layout the flow drew, `build/ota`, and no setting chooses
   another; the netlist's first line names the layout it read and the script that read
   it (`* layout_print mag SHA pex SHA`), the sign-off fails an extraction whose layout
   is not the one drawn, and a bench record on the extraction is fingerprinted by that
   line, so a page made on another layout's extraction, or on one left from an older
   layout, does not pass as current (case `c-env-layout` in tests/test_layout.tcl).
6. `ota/ota_datasheet.tcl` writes `ota/ota_datasheet.md` with its plots (`ota/plots/`)
   from the results: the figures before and after extraction at each corner, their
   independent checks, the targets, Monte Carlo, the layout and the planted faults. It
   writes the committed copy only when `build/` holds every corner of the full form and
   its 300 Monte Carlo runs (`MC_RUNS` in the Makefile), and `build/ota/ota_datasheet.md`
   otherwise, saying why.

## Flow of the loop

1. `loop/loop_size.tcl` sizes the loop: the NTF's zeros at +-pi/(OSR sqrt 3) by a
   resonator, the states scaled from a sweep of the reference loop (x1 within +-1 V, x2
   within +-0.5 V differential at the peak amplitude), every capacitor a whole number of
   one 4 um MIM unit (the resonator's tiny ratio as a T network of units), the first
   capacitor from the kT/C share of a noise budget set by the peak-SNDR and DR rows, the
   clock plan, and what the loop asks of the OTA (loads in each phase, swing, settling,
   slew, gain) and of the comparator (offset, decision time). It writes
   `loop_sizes.csv` (every later script reads it by name), `loop_note.md` and its plots.
2. `loop/loop_model.tcl`, the reference loop: the charge equations of both integrators
   with finite (and swing-dependent) gain, settling error, clipping, comparator offset
   and per-cycle noise samples; 65536 cycles take about half a second.
3. `loop/spectrum.py` (numpy's FFT, nothing else in numpy) takes SNDR, SNR, THD of a
   coherent record and refuses a tone off its prime bin; `loop::dr` fits a slope-1 line
   to an amplitude sweep.
4. The OTA benches `swing` (incremental gain over the loop's swing: the `ota_gain` row)
   and `slew` (the first integrator's largest step) join the others;
   `loop/beh_params.tcl` collects the behavioural view's parameters from the typical
   corner's bench records into `loop/beh_params.csv`, each row naming its record; a
   parameter with no bench yet (the comparator's offset) claims a budget figure of
   `loop_sizes.csv` by name, is refused if it differs from it, and stands in the not-met
   list. `make beh-ota` runs the behavioural OTA through the OTA's own benches (`swing`,
   `ac`, `slew` at view `beh` of `ota/ota_bench.tcl`), and tests/test_beh.tcl holds its
   least gain over the swing, output limit, unity-gain frequency and slew rate against
   the parameters and their records, and the behavioural comparator's trip point
   against `cmp_vos` in a static decision bench.
5. The behavioural view, `loop/dsm_beh.sch` with Verilog-A OTAs, comparator, switches and
   clock generator (`loop/va/`, compiled by OpenVAF with `--target_cpu generic`), runs
   in ngspice (`loop/beh_run.tcl`); CI holds it against the reference loop bit for bit;
   `make` runs the full amplitude sweep and writes `loop/beh_datasheet.md`.

## Flow of the modulator

1. `dsm/dsm_size.tcl` sizes every switch from the tables for the settling its capacitor
   needs in its phase (the input switch also for the change of its tracking lag over the
   input range): one NMOS, else one PMOS, else a transmission gate, the first that settles
   at every table corner; every device at the kit's minimum length. It settles the
   common modes: the summing nodes at vicm = 1.2 V (the OTA's design point, where its
   tail keeps at least 277 mV over saturation at every corner; at vcm it would leave
   saturation at ss 85 C), a pin of both views.
2. `dsm/dsm_sch.tcl` draws `dsm` as the behavioural view is drawn (the p half, the n half
   its mirror): two `ota_core` with their `ota_cmfb`, one shared `ota_bias`, the switch
   cells, the cap_cmim arrays in units, the reference decoupling, the seeded noise
   sources at the behavioural view's points; the comparator (Verilog-A) and the clock
   generator (`clk_ideal`: sources on the clock plan) are stand-ins the not-met list
   names. `dsm/dsm_ron.tcl` simulates every switch's on-resistance over its range at the
   corners against its limit and the tables' estimate.
3. `loop/beh_run.tcl -view sch -corner C` runs the records on the same stimulus, noise
   samples and sampling instants as the behavioural view: gear, no step limit, absolute
   tolerances of 1 nA and 1 fC (`loop::sch_settings`); an operating point held as the
   clocked circuit keeps it (summing nodes, outputs, CMFB nodes) and let go after time 0;
   charge meters integrate the supply's and the references' current.
4. `dsm/dsm_agree.tcl` takes each record's SNDR, SNR, THD and analog current into the
   spec report (view `sch`), holds the transistor view against the behavioural view at tt
   (SNDR within 2 dB, states within 5 mV over the first 64 cycles) and the Ci1-halved
   record against the SNDR row; `make loop-bench` prints what a record costs by view,
   setting and device group.

## Planted faults

A planted fault is a patch, `tests/cases/faults/KIND.patch`, whose first line says it is
a deliberate test bug; `tests/faults.tcl KIND` (run by make and CI) applies it to a copy
of the sources in `build/plant/KIND` (`tcl/ilma/plant.tcl`: `patch --fuzz=0`, so a patch
that no longer fits today's sources stops the run), runs the copy's own flow there and
writes the repository's gate's verdict to `build/faults/KIND.txt`. The product's scripts
draw and simulate the design only: none takes a fault option, and the environment
settings they read are a listed few that cannot change a circuit (tests/test_faults.tcl
holds both, and runs the case `c-fault-env`: the OTA's dc bench with `ILMA_FAULT` and the
other former fault settings in the environment gives the plain run's figures).

| fault (brief) | patch (what it plants) | caught by | state |
|---|---|---|---|
| cascode L cut to the kit minimum | `lcas` (M5..M8 at the kit minimum L in `ota_sizes.csv` and `ota_core.sch`) | ota_gain row, least gain over the swing, every corner | caught |
| a spacing cut | `spacing` (OTA core layout: a metal2 bump 0.10 um from a trunk) | KLayout DRC | caught |
| a key device mis-sized | `missize` (OTA core layout: M1 20 % narrow) | KLayout LVS (property W) | caught |
| CMFB net opened | `cmfb_open_sch` (the top schematic: the sinks' gates apart from the CMFB's output) | the clocked CMFB bench: output common mode out of its limit, every corner | caught |
| CMFB net opened | `cmfb_open` (the top layout: the wire from ota_cmfb to ota_core cut); `open` (the core layout: the sinks' gates off the cmfb trunk) | KLayout LVS | caught |
| two nets shorted (vcn to cmfb) | `short` (OTA core layout) | KLayout LVS | caught |
| an antenna plate (`../shared/cases/c-antenna`: 3.85 x 100 um of metal2 on ota_cmfb's phi1, which drives gates only) | a copy of the top's GDS (`tests/antenna_plate.py`, KLayout) | KLayout DRC, antenna deck: Ant.b on Metal2 .. TopMetal2, 4 gates each, 24 items | caught |
| the antenna ratio's edge: the same plate one 5 nm step under the deck's Ant.b ratio (200, from the kit's rule values), and one step longer | a copy of the GDS; DRC of ota_cmfb | KLayout DRC: the first passes (ratio 199.99 by the case's own flood fill of the net), the second fails (200.03) | caught |
| a device's W, then another's L, one 5 nm step off (`../shared/cases/c-lvs-damage`: the first input-pair and n-cascode devices by their role) | a copy of the LVS reference | KLayout LVS (property W, L) | caught |
| two ports exchanged on a `.subckt` line: the core's outputs, the top's inputs | a copy of the LVS reference | KLayout LVS (the core's); the port order against the cell's symbol (both) | caught |
| behavioural integrator gain off by 10 % | `beh_gain1` (the behavioural view's Cs1 at 1.1 cs1) | agreement with the reference loop (same bits for 256 cycles, states within 1 mV) | caught |
| behavioural OTA's output limit halved; its slew rate 1.5 x and 1/1.5 x | a copy of the sources with one value of `beh_params.csv` changed by the test (tests/test_beh.tcl), and the model's own derivation | the behavioural OTA on the OTA's benches against its parameters and records | caught |
| behavioural comparator's offset 1 mV up or down; 0.2 V | the same, `cmp_vos` | the static decision bench; the budget figure it claims | caught |
| integrating capacitor halved | `cint_sch` (the modulator's schematic: Ci1 at 35 units) | the SNDR row on its transistor record at tt (2048 points in CI, 16384 by make) | caught |
| integrating capacitor halved in layout | the modulator's layout (not drawn yet) | LVS and SNDR | not yet built (item `fault_cint` of the not-met list); at system level the reference loop with Ci1 halved reads about 27 dB SNDR at the peak amplitude (tests/test_loop.tcl) |

Each gate fails CI on a miss: DRC count, LVS result, ring check, each figure against its
independent check, and each planted fault (cascode L cut to the minimum, a spacing cut,
a device mis-sized, the CMFB net opened, two nets shorted) must be caught. Each gate has
cases just past its limit on each side that must fail and just inside that pass, and
every check over several corners, views, cells, rings, table points, phase ends or
states has a planted case in which one item alone is just past (tests/test_spec.tcl:
one row at one corner and view; test_layout.tcl: one cell's DRC, LVS, ring, one deck not
run, one subckt's port order; test_devices:
one table point; test_ota: one corner of a fault, one device's saturation, one phase end).
Every least, greatest or worst value that a gate judges or a page, result or table
reports is held where it is picked, not only as a procedure: tests/test_extremes.tcl
gives each calling procedure (a bench's reading, a sizing's report, a datasheet's
section, the not-met list) unequal inputs with the extreme first and then last, and
tests/test_datasheet.tcl writes the OTA datasheet from copies of the results with its
phase margins, CMFB offsets, check differences and noise shares planted unequal, in
both orders, and reads each figure back (case `c-least-pm`: the greatest phase margin
reported as the least fails).

## The specification, the not-met list and a release

- No limit is eased. `spec/spec.tcl` keeps the brief's figure beside the limit in force,
  and the checker refuses a limit looser than the brief's (a min row below it, a max row
  above it: 60 dB as 59.99, 0.2 mm2 as 0.2001), whatever the revision fields say, although
  the brief lets its first milestone ease a limit by 2x; a stricter limit is accepted with
  `rev 1`, `decision tightened` and its reason. tests/test_spec.tcl holds the table
  against the brief itself (`../shared/references/brief.txt`, or its verbatim copy
  `tests/fixtures/brief.txt`), never a typed copy.
- Every binding row is judged at tt and at a slow and a fast extreme (area, geometry, at
  tt alone) and on the extraction, view `pex`: the brief lays out the whole modulator,
  the OTA in it, and each layout must meet its figures after extraction. The OTA's rows
  are judged on the schematic too; the modulator's current (`i_analog`) is measured on
  the schematic and stands in the not-met list until the modulator's extraction exists.
  tests/test_spec.tcl holds every binding row's corners and views against this rule and
  names a row that loses one (case `c-spec-views`: `ota_pm` on `sch` alone).
- A row that analysis and three recorded attempts show out of reach names their committed
  short reports (`attempts {...}`, each with a line `figure: VALUE UNIT` on the failing
  side); it stays in the not-met list, printed with its best figure, and it is the only
  kind of entry a release may carry. Nothing else marks a row so.
- The not-met list (printed by `make test` and `make report`) holds the binding rows not
  met, the behavioural parameters without a bench, every brief item whose evidence does
  not hold (`spec/brief_items.tcl`: a committed file plus a result a flow step wrote, a
  figure the checker holds, test cases of the run that passed, or the transistor records
  the run made, each one's length read from its own `run.txt` and `bits.txt`; never a
  flag: `acc_records` stands in the list while any record of the run is shorter than
  4096 points, which in CI are the agreement's and the Ci1 fault's 2048, and while any
  run folder cannot be read: `bits.txt` without `run.txt`, a `run.txt` that does not
  parse or names no view, a transistor run whose `n` or `cycles` is not a count; case
  `c-records-skip` in tests/test_brief.tcl), and
  every instance of a behavioural symbol standing in for a brief cell in a committed
  schematic outside the behavioural view. `spec/check.tcl -release` refuses a release
  while it holds anything but rows out of reach; from the first release the same fails CI.
  The items name the folders of the blocks still to be drawn (`dsm/`, `cmp/`, `clkgen/`).

## Where a named feature is not served here

- `trnoise` cannot be seeded on these machines. The behavioural view takes its kT/C and
  OTA noise as per-cycle samples that a seeded Tcl generator writes (white, and 1/f as a
  bank of first-order processes), read by XSPICE `filesource`: the reference loop takes
  the very same samples, so the two views can be compared on one seed.
- OpenVAF here has no analog events, `transition`, `absdelay` or `$random`, and its noise
  functions are zero in a transient: the behavioural view keeps its states on internal
  nodes, makes its clock phases with RC-delayed thresholds, and takes noise from outside.
- The flow's `make lvs` from OpenROAD-flow-scripts fails as installed; LVS is the kit's
  KLayout `run_lvs.py`, whose exit code is 0 even on a mismatch, so its result is read
  from its report.
- ngspice has no loop-gain probe: the benches use Middlebrook's double injection, two
  `.ac` runs combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
