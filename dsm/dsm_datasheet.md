# dsm: the modulator at transistor level

Written by `dsm/dsm_datasheet.tcl` from the records under `build/dsm` (corners tt, ss_hot, ff_cold, ss_cold, ff_hot, sf, fs). A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator: fs 1.28 MHz, OSR 64, 10.0 kHz band, references VDD and VSS (full scale +-3.3 V differential). Its loop, coefficients and capacitors are the system note's (`loop/loop_note.md`); its switches and common modes `dsm/dsm_sizing.md`; its OTA `ota/ota_datasheet.md`; its behavioural twin `loop/beh_datasheet.md`.

**Not built yet** (the not-met list names them): the comparator and the non-overlapping clock generator are stand-ins in this view (`loop/dsm_cmp.sym`, Verilog-A; `dsm/clk_ideal.sym`, ideal sources on the clock plan, synchronous with `clk` by construction); the layout, its extraction and the records on it; DR from an amplitude sweep on this view; LEF.

## Pins

| pin | dir | what |
|---|---|---|
| vdd | inout | 3.3 V supply |
| vss | inout | ground |
| inp | in | input, p side (common mode vcm) |
| inn | in | input, n side |
| vrefp | in | DAC reference high: VDD (decoupled on chip to vrefn) |
| vrefn | in | DAC reference low: VSS |
| vcm | in | common mode of inputs, outputs and references, VDD/2 |
| vicm | in | summing nodes' common mode, 1.2 V: the top plates reset to it |
| iref | inout | 1 uA into the pin: the OTAs' shared bias |
| clk | in | the 1.28 MHz clock |
| dout | out | the bitstream (high: +1) |

## Schematic

![dsm](svg/dsm.svg)

The p half above the axis, the n half its mirror. Cs1 (7 units) samples the input in phi1 and takes the DAC level in phi2 (bottom-plate sampling: its top plate opens first, on phi1e); the resonator's T network (Ca, Cc, Cb: 1, 4, 1 units) feeds -x2 back onto Cs1's top plate; Cs2 and Cd2 share the second integrator's top plate. The two OTA cores (`ota_core`) share one bias cell (`ota_bias`, one reference current); each has its switched-capacitor CMFB (`ota_cmfb`). Every capacitor is a count of one 4 um cap_cmim square, its MIM top plate on the summing-node side.

Switch cells: ![sw](svg/sw_tg095_420.svg)

## Switches

Sized from the tables for the settling each capacitor needs (`dsm/dsm_sizing.md`): every device at the kit's minimum length, widths the fewest that settle; one device where the node's level lets one conduct (references, vicm, vcm), a transmission gate where the level swings (the input, the OTA outputs).

| switch | kind | W n / p (um) | range (V) | capacitor | R simulated, worst corner (kOhm) | R tables, same corner (kOhm) | limit (kOhm) |
|---|---|---|---|---|---|---|---|
| in | tg | 0.95 / 4.20 | 0.262..3.038 | cs1 | 3.6 (ss_hot) | 6.1 | 91 |
| t1 | n | 0.30 / 0.00 | 1.200..1.200 | cs1 | 10.6 (ss_hot) | 19.6 | 91 |
| dh | p | 0.00 / 0.60 | 3.300..3.300 | cs1 | 10.5 (ss_hot) | 44.3 | 45 |
| dl | n | 0.30 / 0.00 | 0.000..0.000 | cs1 | 6.0 (ss_hot) | 9.6 | 45 |
| u1 | n | 0.30 / 0.00 | 1.200..1.200 | cs1 | 10.6 (ss_hot) | 19.6 | 45 |
| ta | n | 0.30 / 0.00 | 1.349..1.951 | ca | 35.2 (ss_hot) | 37.6 | 635 |
| tm | n | 0.30 / 0.00 | 1.650..1.650 | ca | 17.6 (ss_hot) | 23.6 | 635 |
| va | n | 0.30 / 0.00 | 1.650..1.650 | ca | 17.6 (ss_hot) | 23.6 | 318 |
| s2 | tg | 0.30 / 1.35 | 1.075..2.225 | cs2 | 11.0 (ss_hot) | 19.3 | 127 |
| t2 | n | 0.30 / 0.00 | 1.200..1.200 | cs2 | 10.6 (ss_hot) | 19.6 | 127 |
| v2 | n | 0.30 / 0.00 | 1.650..1.650 | cs2 | 17.6 (ss_hot) | 23.6 | 64 |
| u2 | n | 0.30 / 0.00 | 1.200..1.200 | cs2 | 10.6 (ss_hot) | 19.6 | 64 |
| d2v | n | 0.30 / 0.00 | 1.650..1.650 | cd2 | 17.6 (ss_hot) | 23.6 | 635 |
| d2h | p | 0.00 / 0.30 | 3.300..3.300 | cd2 | 19.3 (ss_hot) | 88.7 | 318 |
| d2l | n | 0.30 / 0.00 | 0.000..0.000 | cd2 | 6.0 (ss_hot) | 9.6 | 318 |

The tables' estimate (a saturated device's gm at the same overdrive) is conservative by design: 1.07 to 4.60 times the simulated resistance over every switch and corner, the most for d2h (one PMOS) at ss_hot, where velocity saturation lowers the saturated gm far below the triode conductance. The simulated figure is held against an .ac measurement of the same cell (`tests/test_dsm.tcl`).

## Records

Each record: 16448 cycles at -5 dBFS (the loop's peak-SNDR amplitude), a 16384-point Hann FFT over the last 16384 cycles, tone on bin 53; the behavioural view's seeded kT/C and OTA noise at the same points (seed 1); the comparator and clocks stand-ins. Transient: `.options method=gear interp abstol=1e-9 chgtol=1e-12` with no step limit.

| corner | SNDR (dB) | SNR (dB) | THD (dBc) | signal (dBFS) | supply (uA) | from vrefp (uA) | analog current (uA) | reference error at the phase end (mV) | one core (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 74.34 | 74.50 | -88.68 | -5.01 | 64.66 | 0.366 | 65.03 | 0.0 | 44.6 |
| ss_hot | 74.71 | 74.83 | -90.17 | -5.01 | 64.97 | 0.401 | 65.37 | 0.0 | 44.4 |
| ff_cold | 73.80 | 74.03 | -86.80 | -5.01 | 64.18 | 0.331 | 64.51 | 0.0 | 47.8 |
| ss_cold | 72.01 | 72.09 | -89.20 | -5.01 | 63.85 | 0.401 | 64.25 | 0.0 | 49.4 |
| ff_hot | 73.66 | 73.73 | -91.71 | -5.01 | 65.26 | 0.331 | 65.59 | 0.0 | 46.2 |
| sf | 73.59 | 73.73 | -88.67 | -5.01 | 64.61 | 0.366 | 64.98 | 0.0 | 46.8 |
| fs | 74.26 | 74.31 | -93.36 | -5.01 | 64.74 | 0.366 | 65.10 | 0.0 | 46.5 |
| behavioural | 73.02 | 73.04 | -96.81 | -5.01 | | | | | |

The spec rows: sndr_peak and i_analog on this view at each corner (`build/report/spec.md`); the binding SNDR row is judged on the extraction, which is not built yet. The analog current is the supply's (both OTA cores, the bias and the reference current) and what the DAC draws from vrefp; the stand-ins draw nothing.

![spectra](plots/spectra.svg)

## Agreement with the behavioural view (tt)

- SNDR: transistor 56.92 dB, behavioural 56.92 dB, difference -0.00 dB (gate 2 dB): pass
- states over the first 64 cycles: 64 cycles: same bits, largest state difference 0.813 mV (x2, cycle 44) (gate 5 mV): pass

![states](plots/states.svg)


The SNDR's records have the noise 30 times its level (a 4096-point record's SNDR at true noise is quantization noise, whose realizations spread 5 dB between seeds of one view: 71.7 to 77.1 dB, seeds 1 to 7 of the behavioural view; louder noise makes the SNDR measure the signal and noise paths both views share); the states' records, the first 64 cycles of the records' own stimulus at true noise. The states' record of the first cycles runs at ngspice's default tolerances; against reltol 1e-6 its states keep the same bits within 0.03 mV (x1) and 0.5 mV (x2) over 64 cycles, the long records' settings within 0.2 and 1.0 mV.

## Planted fault: Ci1 halved

Ci1 at 35 units in the schematic (`tests/cases/faults/cint_sch.patch` on a copy of the sources, `tests/faults.tcl cint_sch`): SNDR 41.69 dB at tt (a 16384-point record), against the row's 70 dB: caught yes. Its layout half (LVS) comes with the layout.

## What the modulator asks of its supply

With the references through 1 Ohm and 5.0 nH (bond wire and package, `dsm/dsm_sizes.csv`) and 200 units of on-chip decoupling between vrefp and vrefn, the reference on the pins is within 0.001 mV of the source's at the end of every integrating phase (64 cycles at tt): the DAC's charge a cycle, Cs1 vref, rings the package's L against the decoupling near 1 GHz for tens of ns and is gone long before the phase ends. The records use the resistance only (the ringing costs most of a record's time points and changes no phase-end value).

## Cost of a record

`make loop-bench`, one core each, 128 cycles at tt (minutes scaled to 1000 and 4096 cycles):

| view and setting | time points a cycle | rejected | Newton iterations a cycle | s | min per 1000 cycles | min per 4096 |
|---|---|---|---|---|---|---|
| behavioural view | 239 | 64 | 866 | 2.50 | 0.33 | 1.3 |
| transistor view, records' settings (.options method=gear interp abstol=1e-9 chgtol=1e-12) | 107 | 8 | 360 | 18.81 | 2.45 | 10.0 |
| transistor view, states' settings (.options method=gear interp) | 196 | 34 | 743 | 39.11 | 5.09 | 20.9 |
| transistor view, gear at the default tolerances | 196 | 34 | 743 | 39.46 | 5.14 | 21.0 |
| transistor view, trapezoidal at the default tolerances | 156 | 24 | 588 | 31.50 | 4.10 | 16.8 |
| transistor view, gear, reltol 1e-4 | 388 | 81 | 1528 | 86.02 | 11.20 | 45.9 |
| transistor view, switches ideal (records' settings) | 105 | 8 | 318 | 13.86 | 1.80 | 7.4 |
| transistor view, OTAs behavioural (records' settings) | 108 | 8 | 345 | 8.92 | 1.16 | 4.8 |
| cost of the switches (the record less the record with them ideal) | - | - | 42 | 4.95 | 0.64 | 2.6 |
| cost of the OTAs, bias and CMFBs (the record less the record with them behavioural) | - | - | 15 | 9.89 | 1.29 | 5.3 |

The records themselves (the table above) took 44.4 to 49.4 min each with 107 to 109 time points a cycle, the benchmark's count: the same work, slower per point with several records running at once (two in CI) than the benchmark's one on an otherwise idle machine. CI runs three such records (the corners) and two of half their length (the agreement's and the fault's) beside the rest of the flow on two cores.

## The run these figures come from

The records' figures above (the corners, the behavioural view's record, the agreement, the Ci1 fault, the supply) come from these records, which `make` runs with `loop/beh_run.tcl` (`dsm/dsm.mk`, the full form: 16384 points at every corner, each such record about an hour of one core) and `make dsm-datasheet` reads; CI runs shorter ones. The switches' table is held against `dsm/dsm_ron.tcl` at every corner by the same test; the cost table is a benchmark of this machine. Each record's fingerprint is that of what it simulated: its deck with the netlist (on the extraction, the layout the extraction was made from), the model files it loaded and its noise samples (`ilma::deck_print`: comments and folder prefixes left out, numbers to 12 digits). A test rebuilds every fingerprint from the committed sources without simulating (the runner's deck-only mode) and fails when one differs or when `make` would run other records: then this page is stale and its command must run again.

All records together: `db401fbc8d58520d`.

| record | arguments | fingerprint |
|---|---|---|
| `build/dsm/rec/tt` | `-view sch -corner tt -amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1` | `133775236a5c9c59` |
| `build/dsm/rec/ss_hot` | `-view sch -corner ss_hot -amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1` | `3adc536f16877b67` |
| `build/dsm/rec/ff_cold` | `-view sch -corner ff_cold -amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1` | `37d214d2d1be10e2` |
| `build/dsm/rec/ss_cold` | `-view sch -corner ss_cold -amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1` | `e2546dbef9ea54e6` |
| `build/dsm/rec/ff_hot` | `-view sch -corner ff_hot -amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1` | `265bb1f68d13260c` |
| `build/dsm/rec/sf` | `-view sch -corner sf -amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1` | `1056e36986227868` |
| `build/dsm/rec/fs` | `-view sch -corner fs -amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1` | `9ab19a18bd98e637` |
| `build/dsm/agree/sch` | `-view sch -corner tt -amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1 -noisescale 30` | `1c853b395dd21363` |
| `build/dsm/agree/beh` | `-amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1 -noisescale 30` | `462b02b08f7dee4f` |
| `build/dsm/head/sch` | `-view sch -settings states -amp -5 -bin 53 -n 16384 -cycles 64 -seed 1` | `9fb9a735bf2c96af` |
| `build/dsm/head/beh` | `-amp -5 -bin 53 -n 16384 -cycles 64 -seed 1` | `f25645a63e6fcdd4` |
| `build/dsm/package` | `-view sch -package -amp -5 -bin 53 -n 16384 -cycles 64 -seed 1` | `3b4b8d6af5dbd3f5` |
| `build/dsm/beh/rec` | `-amp -5 -bin 53 -n 16384 -cycles 16448 -seed 1` | `0f675b1439c7239d` |
