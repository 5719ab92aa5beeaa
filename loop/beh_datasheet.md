# Behavioural view of the loop: datasheet

The modulator's loop in Verilog-A (OpenVAF, loaded in ngspice) behind the pins the transistor modulator will have: `loop/dsm_beh.sch` with the symbol `loop/dsm_beh.sym`. Ideal switches and capacitors are allowed in this view; it is a model, never a signed-off block. Written by `loop/loop_sweep.tcl` from the records of `make beh-full`.

![The behavioural view](dsm_beh.svg)

## Pins

| pin | dir | function |
|---|---|---|
| vdd | inout | 3.3 V supply |
| vss | inout | ground |
| inp | in | non-inverting input |
| inn | in | inverting input |
| vrefp | in | positive reference (VDD for a ratiometric bridge) |
| vrefn | in | negative reference (VSS) |
| vcm | in | common mode of inputs, outputs and integrators |
| iref | inout | reference current of the OTAs' bias |
| clk | in | the 1.28 MHz clock; the view makes its phases |
| dout | out | the bitstream, one bit a cycle |

## What it models

- two fully differential SC integrators with the capacitors of `loop/loop_sizes.csv`, the resonator as its T network, bottom-plate sampling on the clock plan of the system note;
- each OTA (`loop/va/dsm_ota.va`): finite gain (the least incremental gain over the loop's swing), a transconductance and output capacitance giving the bench's unity-gain frequency (GBW-limited settling), a current limit giving the bench's slew rate, and the output swing where the bench's gain falls 20 dB;
- the comparator (`loop/va/dsm_cmp.va`): latched at the end of phi1, with its offset;
- kT/C of the first sampling capacitor and the OTAs' noise (white and 1/f), entered as per-cycle samples from a seeded Tcl generator through XSPICE filesources (trnoise cannot be seeded here), the same samples the reference loop takes.

## Parameters (`loop/beh_params.csv`, collected from the transistor benches)

| name | value | unit | source |
|---|---|---|---|
| `ota_a0` | 2936.7 | V/V | bench:ota_swing@tt/sch:a_min_db |
| `ota_ugf` | 1.654e+07 | Hz | bench:ota_ac@tt/sch:ugf |
| `ota_cl` | 1.177e-13 | F | bench:ota_ac@tt/sch:cl |
| `ota_cout` | 3.4051e-13 | F | bench:ota_slew@tt/sch:cjd_m6,cgdol_m6,cjd_m8,cgdol_m8,cc |
| `ota_sr` | 2.231e+07 | V/s | bench:ota_slew@tt/sch:sr,cs1,ci1,cs2,cjd_m6,cgdol_m6,cjd_m8,cgdol_m8,cc,cgg_m2,cgsol_m2,cgdol_m2,lp_cgbov_m2 |
| `ota_swing` | 1.9 | V | bench:ota_swing@tt/sch:vod_lim |
| `cmp_vos` | 0 | V | budget:loop/loop_sizes.csv:cmp_vos_sys **(no bench yet: in the not-met list)** |
| `ota_vn_white` | 3.7169e-07 | V/rtHz | bench:ota_noise@tt/sch:vn_white |
| `ota_vn_1k` | 5.4695e-07 | V/rtHz | bench:ota_noise@tt/sch:vn_1k,vn_white |

## Against the reference loop

CI holds the view against `loop::run` (tests/test_beh.tcl): the same bits for 256 cycles and states within 1 mV, noiseless and with noise; the planted fault (first integrator's gain 10 % high) must fail that; and 4096-cycle noisy records whose SNDRs agree within 1 dB.

Full records, tt, the same noise samples in both, 65536 points on bin 113 after 256 cycles of start-up:

Below about -20 dBFS the harmonics sit under the noise, so THD there reads the noise in the harmonics' bins. A single-bit loop's small-signal SNDR scatters by a few dB from one amplitude to the next (idle patterns), in both views alike.

| amplitude (dBFS) | SNDR, behavioural (dB) | SNDR, reference loop (dB) | difference (dB) | THD, behavioural (dBc) |
|---|---|---|---|---|
| -80 | 5.09 | 1.58 | +3.51 | -20.1 |
| -70 | 8.38 | 8.06 | +0.32 | -26.9 |
| -60 | 23.33 | 21.40 | +1.93 | -43.6 |
| -50 | 32.90 | 33.40 | -0.50 | -52.3 |
| -40 | 40.16 | 38.62 | +1.54 | -45.7 |
| -30 | 51.44 | 50.30 | +1.14 | -63.0 |
| -20 | 60.85 | 61.84 | -1.00 | -76.6 |
| -10 | 71.45 | 70.68 | +0.77 | -86.5 |
| -6 | 73.93 | 73.00 | +0.93 | -93.3 |
| -4 | 73.48 | 73.49 | -0.01 | -88.1 |
| -3 | 73.23 | 74.19 | -0.96 | -87.2 |

| figure | behavioural | reference loop | spec row (limit, brief) |
|---|---|---|---|
| peak SNDR (dB) | 73.55 | 73.56 | sndr_peak: >= 70 (70), binding |
| DR (dB) | 81.24 | 80.36 | dr: >= 74 (74), binding |
| THD at -6 dBFS (dBc) | -93.29 | -88.92 | thd: <= -80 (-80), stretch |

The binding rows are judged on the extracted transistor view; these are the behavioural view's own figures, recorded as view `beh`.

![SNDR against amplitude, both views](plots/beh_sndr.svg)

## Run time (one ngspice thread; `make beh-bench`)

      4096 cycles: behavioural view     61.6 s (15.05 s per 1000 cycles, 986341 points), Tcl loop   0.03 s (0.008 s per 1000)
     65536 cycles: behavioural view   1160.0 s (17.70 s per 1000 cycles, 15818339 points), Tcl loop   0.90 s (0.014 s per 1000)
