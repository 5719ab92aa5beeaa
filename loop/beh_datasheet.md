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
| -80 | 5.04 | 1.58 | +3.46 | -21.9 |
| -70 | 8.96 | 8.06 | +0.90 | -29.5 |
| -60 | 22.57 | 21.40 | +1.17 | -40.5 |
| -50 | 33.31 | 33.40 | -0.09 | -51.2 |
| -40 | 39.82 | 38.62 | +1.21 | -45.2 |
| -30 | 51.71 | 50.30 | +1.42 | -65.4 |
| -20 | 61.19 | 61.84 | -0.65 | -77.8 |
| -10 | 70.74 | 70.68 | +0.06 | -86.6 |
| -6 | 72.73 | 73.00 | -0.27 | -90.2 |
| -4 | 74.15 | 73.49 | +0.66 | -92.4 |
| -3 | 73.55 | 74.19 | -0.64 | -87.0 |

| figure | behavioural | reference loop | spec row (limit, brief) |
|---|---|---|---|
| peak SNDR (dB) | 73.48 | 73.56 | sndr_peak: >= 70 (70), binding |
| DR (dB) | 81.27 | 80.36 | dr: >= 74 (74), binding |
| THD at -6 dBFS (dBc) | -90.17 | -88.92 | thd: <= -80 (-80), stretch |

The binding rows are judged on the extracted transistor view; these are the behavioural view's own figures, recorded as view `beh`.

![SNDR against amplitude, both views](plots/beh_sndr.svg)

## The run these figures come from

The sweep's figures above come from these records, which `make` runs in its step `make beh-full` (BEH_FULL_AMPS of `loop/beh.mk`, with `loop/beh_run.tcl`; about 16 min of one core each) and `make loop-sweep` reads; CI does not run them. Each record's fingerprint is that of what it simulated: its deck with the netlist (on the extraction, the layout the extraction was made from), the model files it loaded and its noise samples (`ilma::deck_print`: comments and folder prefixes left out, numbers to 12 digits). A test rebuilds every fingerprint from the committed sources without simulating (the runner's deck-only mode) and fails when one differs or when `make` would run other records: then this page is stale and its command must run again.

All records together: `efaf683be2fa3e67`.

| record | arguments | fingerprint |
|---|---|---|
| `build/loop/beh/full/a-80` | `-cycles 65792 -amp -80 -bin 113 -n 65536 -seed 1` | `a9c7be03f685242f` |
| `build/loop/beh/full/a-70` | `-cycles 65792 -amp -70 -bin 113 -n 65536 -seed 1` | `b244e464e0cde30c` |
| `build/loop/beh/full/a-60` | `-cycles 65792 -amp -60 -bin 113 -n 65536 -seed 1` | `71f21d420177a38d` |
| `build/loop/beh/full/a-50` | `-cycles 65792 -amp -50 -bin 113 -n 65536 -seed 1` | `59fc7c733060849d` |
| `build/loop/beh/full/a-40` | `-cycles 65792 -amp -40 -bin 113 -n 65536 -seed 1` | `6405d9cf681c7b08` |
| `build/loop/beh/full/a-30` | `-cycles 65792 -amp -30 -bin 113 -n 65536 -seed 1` | `567d5ac3015e40b9` |
| `build/loop/beh/full/a-20` | `-cycles 65792 -amp -20 -bin 113 -n 65536 -seed 1` | `a2aa09f9e7303e5c` |
| `build/loop/beh/full/a-10` | `-cycles 65792 -amp -10 -bin 113 -n 65536 -seed 1` | `a53eda25a0552c4a` |
| `build/loop/beh/full/a-6` | `-cycles 65792 -amp -6 -bin 113 -n 65536 -seed 1` | `e37390d242bce9bc` |
| `build/loop/beh/full/a-4` | `-cycles 65792 -amp -4 -bin 113 -n 65536 -seed 1` | `004b598dac941704` |
| `build/loop/beh/full/a-3` | `-cycles 65792 -amp -3 -bin 113 -n 65536 -seed 1` | `cd9c85c7a59fa688` |

## Run time (one ngspice thread; `make beh-bench`)

      4096 cycles: behavioural view     80.5 s (19.66 s per 1000 cycles, 989366 points), Tcl loop   0.03 s (0.008 s per 1000)
     65536 cycles: behavioural view   1310.9 s (20.00 s per 1000 cycles, 15861011 points), Tcl loop   0.48 s (0.007 s per 1000)
