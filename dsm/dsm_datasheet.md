# dsm: the modulator at transistor level

Written by `dsm/dsm_datasheet.tcl` from the records under `build/dsm` (corners tt, ss_hot, ff_cold). A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator: fs 1.28 MHz, OSR 64, 10.0 kHz band, references VDD and VSS (full scale +-3.3 V differential). Its loop, coefficients and capacitors are the system note's (`loop/loop_note.md`); its switches and common modes `dsm/dsm_sizing.md`; its OTA `ota/ota_datasheet.md`; its behavioural twin `loop/beh_datasheet.md`.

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

The tables' estimate (a saturated device's gm at the same overdrive) is conservative by design: 1.3 to 1.9 times the simulated resistance, up to 4.6 times for a PMOS at full drive, where velocity saturation lowers the saturated gm far below the triode conductance. The simulated figure is held against an .ac measurement of the same cell (`tests/test_dsm.tcl`).

## Records

Each record: 4160 cycles at -5 dBFS (the loop's peak-SNDR amplitude), a 4096-point Hann FFT over the last 4096 cycles, tone on bin 13; the behavioural view's seeded kT/C and OTA noise at the same points (seed 1); the comparator and clocks stand-ins. Transient: `.options method=gear interp abstol=1e-9 chgtol=1e-12` with no step limit.

| corner | SNDR (dB) | SNR (dB) | THD (dBc) | signal (dBFS) | supply (uA) | from vrefp (uA) | analog current (uA) | reference error at the phase end (mV) | one core (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 73.75 | 73.91 | -88.08 | -5.01 | 64.66 | 0.366 | 65.03 | 0.0 | 14.4 |
| ss_hot | 76.45 | 77.02 | -85.59 | -5.01 | 64.97 | 0.401 | 65.37 | 0.0 | 14.6 |
| ff_cold | 75.71 | 76.47 | -83.67 | -5.01 | 64.18 | 0.331 | 64.51 | 0.0 | 15.3 |
| behavioural | 77.10 | 77.47 | -87.99 | -5.01 | | | | | |

The spec rows: sndr_peak and i_analog on this view at each corner (`build/report/spec.md`); the binding SNDR row is judged on the extraction, which is not built yet. The analog current is the supply's (both OTA cores, the bias and the reference current) and what the DAC draws from vrefp; the stand-ins draw nothing.

![spectra](plots/spectra.svg)

## Agreement with the behavioural view (tt)

- SNDR: transistor 59.03 dB, behavioural 58.84 dB, difference +0.19 dB (gate 2 dB): pass
- states over the first 64 cycles: 64 cycles: same bits, largest state difference 0.858 mV (x2, cycle 41) (gate 5 mV): pass

![states](plots/states.svg)


The SNDR's records have the noise 30 times its level (a 4096-point record's SNDR at true noise is quantization noise, whose realizations spread 5 dB between seeds of one view: 71.7 to 77.1 dB, seeds 1 to 7 of the behavioural view; louder noise makes the SNDR measure the signal and noise paths both views share); the states' records, the first 64 cycles of the records' own stimulus at true noise. The states' record of the first cycles runs at ngspice's default tolerances; against reltol 1e-6 its states keep the same bits within 0.03 mV (x1) and 0.5 mV (x2) over 64 cycles, the long records' settings within 0.2 and 1.0 mV.

## Planted fault: Ci1 halved

Ci1 at 35 units in the schematic (`dsm/dsm_sch.tcl -fault cint`): SNDR 44.92 dB at tt (a 2048-point record), against the row's 70 dB: caught yes. Its layout half (LVS) comes with the layout.

## What the modulator asks of its supply

With the references through 1 Ohm and 5.0 nH (bond wire and package, `dsm/dsm_sizes.csv`) and 200 units of on-chip decoupling between vrefp and vrefn, the reference on the pins is within 0.001 mV of the source's at the end of every integrating phase (64 cycles at tt): the DAC's charge a cycle, Cs1 vref, rings the package's L against the decoupling near 1 GHz for tens of ns and is gone long before the phase ends. The records use the resistance only (the ringing costs most of a record's time points and changes no phase-end value).

## Cost of a record

`make loop-bench`, one core each, 128 cycles at tt (minutes scaled to 1000 and 4096 cycles):

| view and setting | time points a cycle | rejected | Newton iterations a cycle | s | min per 1000 cycles | min per 4096 |
|---|---|---|---|---|---|---|
| behavioural view | 239 | 64 | 866 | 2.09 | 0.27 | 1.1 |
| transistor view, records' settings (.options method=gear interp abstol=1e-9 chgtol=1e-12) | 107 | 8 | 360 | 19.17 | 2.50 | 10.2 |
| transistor view, states' settings (.options method=gear interp) | 196 | 34 | 743 | 38.62 | 5.03 | 20.6 |
| transistor view, gear at the default tolerances | 196 | 34 | 743 | 38.37 | 5.00 | 20.5 |
| transistor view, trapezoidal at the default tolerances | 156 | 24 | 588 | 29.85 | 3.89 | 15.9 |
| transistor view, gear, reltol 1e-4 | 388 | 81 | 1528 | 86.39 | 11.25 | 46.1 |
| transistor view, switches ideal (records' settings) | 105 | 8 | 318 | 12.79 | 1.67 | 6.8 |
| transistor view, OTAs behavioural (records' settings) | 108 | 8 | 345 | 8.54 | 1.11 | 4.6 |
| cost of the switches (the record less the record with them ideal) | - | - | 42 | 6.38 | 0.83 | 3.4 |
| cost of the OTAs, bias and CMFBs (the record less the record with them behavioural) | - | - | 15 | 10.63 | 1.38 | 5.7 |

The records themselves (the table above) took 14.4 to 15.3 min each with 107 to 108 time points a cycle, the benchmark's count: the same work, slower per point with several records running at once (two in CI) than the benchmark's one on an otherwise idle machine. CI runs three such records (the corners) and two of half their length (the agreement's and the fault's) beside the rest of the flow on two cores.

