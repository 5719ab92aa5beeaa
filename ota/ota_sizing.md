# OTA sizing (written by ota_size.tcl; do not edit)

VDD = 3.3 V. Input device current 5.0 uA, cascode branch 10.0 uA, fold sink 15.0 uA: core 30.0 uA; bias network 5.0 uA (iref 1.0 uA and four branches of 1.0 uA).

## Core (ota_core)

| role | devices | model | gm/ID (1/V) | L (um) | W (um) | nf | I (uA) | density (uA/um) | Vgs (V) | gm (uS) | gm/gds | fT (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| input pair | M1 M2 | sg13_hv_pmos | 10 | 1.60 | 18.6 | 4 | 5.0 | 0.268 | 0.800 | 50.0 | 1476 | 85 |
| fold sink | M3 M4 | sg13_hv_nmos | 27 | 0.90 | 453.1 | 46 | 15.0 | 0.033 | 0.554 | 405.0 | 139 | 73 |
| n cascode | M5 M6 | sg13_hv_nmos | 11 | 1.80 | 17 | 4 | 10.0 | 0.586 | 0.727 | 110.0 | 195 | 186 |
| p cascode | M7 M8 | sg13_hv_pmos | 10 | 1.60 | 37.2 | 8 | 10.0 | 0.268 | 0.800 | 100.0 | 1476 | 85 |
| p source | M9 M10 | sg13_hv_pmos | 4 | 4.00 | 12.2 | 4 | 10.0 | 0.822 | 1.144 | 40.0 | 1072 | 39 |
| tail source | M0 | sg13_hv_pmos | 4 | 4.00 | 12.2 | 4 | 10.0 | 0.822 | 1.144 | 40.0 | 1072 | 39 |

## Bias network (ota_bias)

| device | role | model | W (um) | L (um) | nf | nets d g s |
|---|---|---|---|---|---|---|
| MB1 | reference diode (iref) | sg13_hv_nmos | 3.6 | 4.5 | 2 | iref iref vss |
| MB2 | vbp branch mirror | sg13_hv_nmos | 3.6 | 4.5 | 2 | vbp iref vss |
| MB3 | vbp diode (p-source replica) | sg13_hv_pmos | 1.215 | 4 | 1 | vbp vbp vdd |
| MB4 | vcp branch mirror | sg13_hv_nmos | 3.6 | 4.5 | 2 | vcp iref vss |
| MB5 | vcp stack: lower diode, Vsg = p source's Vds | sg13_hv_pmos | 37.2 | 4 | 8 | pb pb vdd |
| MB6 | vcp stack: p-cascode replica diode | sg13_hv_pmos | 3.7 | 1.6 | 2 | vcp vcp pb |
| MB7 | vcn branch mirror | sg13_hv_pmos | 1.215 | 4 | 1 | vcn vbp vdd |
| MB8 | vcn stack: n-cascode replica diode | sg13_hv_nmos | 1.705 | 1.8 | 1 | vcn vcn nb |
| MB9 | vcn stack: sink replica diode, Vgs = sink's Vds | sg13_hv_nmos | 30.4 | 0.9 | 8 | nb nb vss |
| MB10 | vbn branch mirror | sg13_hv_pmos | 1.215 | 4 | 1 | vbn vbp vdd |
| MB11 | vbn diode (sink replica, CMFB reference) | sg13_hv_nmos | 30.4 | 0.9 | 8 | vbn vbn vss |

Cascode stacks: the sinks keep vmn = their own Vgs, 0.554 V (MB9); the p sources keep vmp = 0.70 V, MB5's Vsg at 0.027 uA/um (gm/ID 15.6 at L 4.0 um).

## Switched-capacitor CMFB (ota_cmfb)

CC1, CC2: 14.60 x 14.60 um (322.1 fF, 13 units' area); CS1, CS2: 5.75 x 5.75 um (50.5 fF, 2 units' area). Switches: NMOS 0.3/0.45 um, PMOS 0.3/0.40 um (transmission gates on the output and vocm side).

The loop's loads per output with this input pair (Cgg 92.7 fF a side): cl1_phi2 245.1 fF; cl1_phi1 211.2 fF; cl2_phi2 161.7 fF; cl2_phi1 117.7 fF; the smallest, 117.7 fF, is the bench load for the phase margin.

## Hand analysis

(table values at the table's Vds; the benches hold the real figures)

- DC gain gm1 (gm5 ro5 (ro1||ro3) || gm7 ro7 ro9) = 70.4 dB (down 66 MOhm, up 39562 MOhm)
- unboosted gain gm1 (ro1||ro3) = 24.6 dB; with M5..M8 at the kit minimum L (the planted fault) the gain is about 58.2 dB
- folding pole gm5 / (2 pi Cfold) = 44 MHz (Cfold 396 fF); CC sized for 70 degrees: Ctot at least 494 fF
- unity-gain frequency into the smallest load gm1 / (2 pi Ctot) = 15.4 MHz (Ctot 517 fF), phase margin about 71 deg
- slew rate Itail / Ctot into the largest load = 15.5 V/us (the loop asks 4.1)
- input-referred thermal noise 66 nV/rtHz (the sinks' gm3/gm1 = 8.1 dominates)
- input offset from mismatch, sigma: 4.29 mV (the kit's mismatch law: threshold 4.20 mV, mobility 0.22 mV, length 0.81 mV, width 0.073 mV; the length's 3 nm is not scaled by area)
- bias: vicm 1.20 V, vmn 0.55 V, vmp 0.70 V

At the extreme corners, before any simulation: each device's gm/ID from the tables at that corner and temperature (same W, L and current), and its Vds margin over Vdsat (Vds from the bias plan; the input pair's source at vicm + Vgs with the body effect linearized by the tables' gmb/gm; Vdsat estimated as 2/(gm/ID), at least 4.5 kT/q (PSP's weak-inversion vdss sits a few per cent above 4 kT/q); `low` below 50 mV):

| role | devices | Vds at tt (V) | gm/ID mos_tt 27 C (1/V) | margin (mV) | gm/ID mos_ss 85 C (1/V) | margin (mV) | gm/ID mos_ff -40 C (1/V) | margin (mV) |
|---|---|---|---|---|---|---|---|---|
| input pair | M1 M2 | 1.88 | 10.0 | 1675 | 8.6 | 1662 | 11.9 | 1686 |
| fold sink | M3 M4 | 0.55 | 27.0 | 438 | 22.3 | 416 | 34.7 | 464 |
| n cascode | M5 M6 | 1.10 | 11.0 | 913 | 9.6 | 887 | 12.6 | 937 |
| p cascode | M7 M8 | 0.95 | 10.0 | 749 | 8.6 | 718 | 11.9 | 782 |
| p source | M9 M10 | 0.70 | 4.0 | 200 | 3.5 | 126 | 4.7 | 276 |
| tail source | M0 | 0.87 | 4.0 | 371 | 3.5 | 277 | 4.7 | 468 |

Every device keeps at least 50 mV over its estimated Vdsat at these corners.
