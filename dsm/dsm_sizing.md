# The modulator's switches and common modes

Written by `dsm/dsm_size.tcl` from the device tables, `loop/loop_sizes.csv` and
`ota/ota_params.csv`; the sizes are in `dsm/dsm_switches.csv`, the other choices in
`dsm/dsm_sizes.csv`.

A signal switch is one NMOS, else one PMOS, else a transmission gate: the first that settles at every corner with at most 4.0 um and keeps 0.25 V of overdrive over its whole range (nearer its threshold the tables' body effect no longer bounds the resistance). Each capacitor has 376 ns of its phase (T/2 less t_nov and t_early). A pair of
switches that charges a capacitor from a source gets half of tau_sample =
31.3 ns each (e^-12 left at the phase end); a switch in series with an
integrating capacitor 7.8 ns, so that the OTA keeps its settling time; the
input switch also bounds the change of its tracking lag over the input range, times the
band edge's 2 pi fb, to -90 dBc. Every device at the kit's minimum length; widths on
a 0.05 um grid from 0.30 um. Resistances are the worst over the range and over all
15 table corners (5 MOS sections x -40, 27, 85 C).

| switch | kind | phase | W n / p (um) | range (V) | C | R tt (kOhm) | R worst (kOhm) | at | limit (kOhm) | lag change (dBc) | injected (fC) | on C (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| in | tg | phi1 | 0.95 / 4.20 | 0.262..3.038 | cs1 | 4.27 | 6.09 | mos_ss@85C | 90.7 | -90.3 | -1.10 | -6.40 |
| t1 | n | phi1e | 0.30 / 0.00 | 1.200..1.200 | cs1 | 13.77 | 19.61 | mos_ss@85C | 90.7 | - | 0.44 | 2.53 |
| dh | p | phi2d | 0.00 / 0.60 | 3.300..3.300 | cs1 | 21.69 | 44.35 | mos_ss@85C | 45.4 | - | -1.51 | -8.73 |
| dl | n | phi2d | 0.30 / 0.00 | 0.000..0.000 | cs1 | 6.62 | 9.56 | mos_ss@85C | 45.4 | - | 0.91 | 5.27 |
| u1 | n | phi2e | 0.30 / 0.00 | 1.200..1.200 | cs1 | 13.77 | 19.61 | mos_ss@85C | 45.4 | - | 0.44 | 2.53 |
| ta | n | phi1 | 0.30 / 0.00 | 1.349..1.951 | ca | 25.58 | 37.68 | mos_ss@85C | 635.2 | -91.3 | 0.27 | 10.80 |
| tm | n | phi1e | 0.30 / 0.00 | 1.650..1.650 | ca | 17.88 | 23.62 | mos_ss@85C | 635.2 | - | 0.27 | 10.80 |
| va | n | phi2 | 0.30 / 0.00 | 1.650..1.650 | ca | 17.88 | 23.62 | mos_ss@85C | 317.6 | - | 0.27 | 10.80 |
| s2 | tg | phi1 | 0.30 / 1.35 | 1.075..2.225 | cs2 | 13.58 | 19.32 | mos_ss@85C | 127.0 | -83.0 | -0.36 | -2.92 |
| t2 | n | phi1e | 0.30 / 0.00 | 1.200..1.200 | cs2 | 13.77 | 19.61 | mos_ss@85C | 127.0 | - | 0.44 | 3.54 |
| v2 | n | phi2 | 0.30 / 0.00 | 1.650..1.650 | cs2 | 17.88 | 23.62 | mos_ss@85C | 63.5 | - | 0.27 | 2.15 |
| u2 | n | phi2e | 0.30 / 0.00 | 1.200..1.200 | cs2 | 13.77 | 19.61 | mos_ss@85C | 63.5 | - | 0.44 | 3.54 |
| d2v | n | phi1 | 0.30 / 0.00 | 1.650..1.650 | cd2 | 17.88 | 23.62 | mos_ss@85C | 635.2 | - | 0.27 | 10.80 |
| d2h | p | phi2d | 0.00 / 0.30 | 3.300..3.300 | cd2 | 43.38 | 88.70 | mos_ss@85C | 317.6 | - | -0.75 | -30.60 |
| d2l | n | phi2d | 0.30 / 0.00 | 0.000..0.000 | cd2 | 6.62 | 9.56 | mos_ss@85C | 317.6 | - | 0.91 | 36.90 |

The injected charge is half of each device's channel charge at tt (the tables' Cgg per
width times the overdrive at mid-range; n and p of a gate cancel in part). Bottom-plate
sampling keeps it out of the signal: t1 opens first, at the constant vicm, so its charge
is the same every cycle on both sides (an offset of the common mode, not of the signal);
the input switch opens after it, when Cs1's top plate already floats, so its charge has
nowhere to go but back into the source.

**The OTA's tail.** Its Vsd over Vdsat at every table corner, with the summing nodes at vicm
and at vcm (input pair's source at the level plus its Vsg, body effect from the tables):

| corner | margin at vicm = 1.2 V (mV) | margin at vcm = 1.65 V (mV) |
|---|---|---|
| mos_tt@-40C | 413 | 107 |
| mos_tt@27C | 371 | 69 |
| mos_tt@85C | 334 | 37 |
| mos_ss@-40C | 357 | 54 |
| mos_ss@27C | 314 | 16 |
| mos_ss@85C | 277 | -17 |
| mos_ff@-40C | 468 | 160 |
| mos_ff@27C | 427 | 122 |
| mos_ff@85C | 390 | 91 |
| mos_sf@-40C | 441 | 133 |
| mos_sf@27C | 399 | 96 |
| mos_sf@85C | 362 | 64 |
| mos_fs@-40C | 385 | 81 |
| mos_fs@27C | 342 | 42 |
| mos_fs@85C | 306 | 10 |

At vicm the tail keeps at least 277 mV over saturation (mos_ss@85C); at vcm only -17 mV (mos_ss@85C).
The NMOS switches at vicm keep 1.24 V of overdrive at ss, 85 C.

**Common modes.** The summing nodes sit at vicm = 1.2 V: each top plate is reset there
in phi1e and every bottom plate swings around vcm in both phases (the input around vcm,
the references VDD and VSS around VDD/2 = vcm), so no common-mode charge reaches the
summing nodes. 1.2 V is the OTA's design point, where its benches measured it; the
OTA sizing keeps the tail saturated up to {1.46 V} at tt. At vcm = 1.65 V (where the
behavioural view first reset its top plates) the tail would keep only a few hundred mV
over its saturation. The NMOS switches at vicm keep 2.10 V of gate drive.
