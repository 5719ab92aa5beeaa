# OTA core sizing (written by ota_size.tcl; do not edit)

Load CL = 1.0 pF per output; VDD = 3.3 V; input device current 10.0 uA, cascode branch 10.0 uA, core current 40.0 uA.

| role | devices | model | gm/ID (1/V) | L (um) | W (um) | nf | I (uA) | density (uA/um) | Vgs (V) | gm (uS) | gm/gds | fT (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| input pair | M1 M2 | sg13_hv_pmos | 10 | 0.80 | 17.6 | 4 | 10.0 | 0.566 | 0.785 | 100.0 | 570 | 345 |
| fold sink | M3 M4 | sg13_hv_nmos | 7 | 0.45 | 1.8 | 2 | 20.0 | 11.396 | 0.880 | 140.0 | 40 | 6598 |
| n cascode | M5 M6 | sg13_hv_nmos | 11 | 1.80 | 17 | 4 | 10.0 | 0.586 | 0.727 | 110.0 | 195 | 186 |
| p cascode | M7 M8 | sg13_hv_pmos | 10 | 1.60 | 37.2 | 8 | 10.0 | 0.268 | 0.800 | 100.0 | 1476 | 85 |
| p source | M9 M10 | sg13_hv_pmos | 8 | 0.80 | 10 | 4 | 10.0 | 0.991 | 0.848 | 80.0 | 508 | 466 |
| tail source | M0 | sg13_hv_pmos | 8 | 0.80 | 20 | 8 | 20.0 | 0.991 | 0.848 | 160.0 | 508 | 466 |

Hand analysis (table values at the table's Vds; the benches hold the real figures):

- DC gain gm1 * (gm5 ro5 (ro1||ro3) || gm7 ro7 ro9) = 74.5 dB (down 54 MOhm, up 9371 MOhm)
- unity-gain frequency gm1 / (2 pi Cout) = 15.5 MHz (Cout 1.03 pF)
- folding pole gm5 / (2 pi Cfold) = 170 MHz (Cfold 103 fF); phase margin about 85 deg
- slew rate Itail / Cout = 19 V/us
- cascodes at the kit minimum L (planted fault): gain about 61.4 dB
- input offset from mismatch, sigma: 15.7 mV (Pelgrom, the kit's coefficients)
- bench bias: vicm 1.20 V, vmn 0.45 V, vmp 0.40 V

At the extreme corners, before any simulation: each device's gm/ID from the tables at that corner and temperature (same W, L and current), and its Vds margin over Vdsat (Vds from the bias plan; the input pair's source at vicm + Vgs with the body effect linearized by the tables' gmb/gm; Vdsat estimated as 2/(gm/ID); `low` below 50 mV):

| role | devices | Vds at tt (V) | gm/ID mos_tt 27 C (1/V) | margin (mV) | gm/ID mos_ss 85 C (1/V) | margin (mV) | gm/ID mos_ff -40 C (1/V) | margin (mV) |
|---|---|---|---|---|---|---|---|---|
| input pair | M1 M2 | 1.96 | 10.0 | 1764 | 8.7 | 1756 | 11.8 | 1769 |
| fold sink | M3 M4 | 0.45 | 7.1 | 167 | 6.0 | 119 | 8.5 | 214 |
| n cascode | M5 M6 | 1.20 | 11.0 | 1018 | 9.6 | 992 | 12.6 | 1041 |
| p cascode | M7 M8 | 1.25 | 10.0 | 1049 | 8.6 | 1018 | 11.9 | 1082 |
| p source | M9 M10 | 0.40 | 8.0 | 149 | 7.0 | 112 | 9.3 | 186 |
| tail source | M0 | 0.89 | 8.0 | 635 | 7.0 | 576 | 9.3 | 696 |

Every device keeps at least 50 mV over its estimated Vdsat at these corners.
