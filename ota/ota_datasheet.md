# OTA datasheet

Fully differential folded-cascode OTA with its own bias network and a switched-capacitor common-mode feedback: the amplifier of the modulator's integrators (ILMA, IHP SG13G2, 3.3 V devices). Written by `ota/ota_datasheet.tcl` from the results of `make`; every figure is the simulator's, read from a result file, and the main figures are each checked by an independent simulation.

Results: full form: 7 corners (tt, ss_hot, ff_cold, ss_cold, ff_hot, sf, fs), Monte Carlo 300 runs.

## Function and pins

| pin | dir | function |
|---|---|---|
| vdd | inout | supply, 3.3 V |
| vss | inout | ground |
| inp | in | non-inverting input (raises outp) |
| inn | in | inverting input |
| outp | out | positive output |
| outn | out | negative output |
| iref | in | reference current, 1 uA into the pin (the bias network's diode MB1 sinks it): every bias voltage is derived from it |
| vocm | in | output common-mode reference, 1.65 V (the loop's vcm); the CMFB holds (outp + outn)/2 there |
| phi1 | in | clock phase 1 (NMOS switches): the CMFB's switched capacitors are charged to vocm - vbn |
| phi1b | in | phase 1 inverted (PMOS switches of the vocm-side transmission gates) |
| phi2 | in | clock phase 2 (NMOS switches): the switched capacitors join the hold capacitors between outputs and cmfb |
| phi2b | in | phase 2 inverted (PMOS switches of the output-side transmission gates) |

The two phases are the loop's own non-overlapping clocks; the OTA needs no other signal. The input common mode is set by the integrator around it (the benches hold vicm = 1.2 V; at most 1.46 V keeps the tail saturated).

**Input pair: PMOS.** A PMOS pair has lower 1/f noise than an NMOS pair of the same area, which matters for a bridge readout whose band starts at DC; it folds into NMOS cascodes, whose higher mobility keeps the folding pole well above the unity-gain frequency; and it works with an input common mode in the lower half of the supply (1.2 V here), where the switched-capacitor integrator puts it. Its bulk is tied to vdd, so every PMOS shares one n-well; the body effect is taken as margin on the input common mode.

## Cells

### ota (top)

The three cells wired: the bias network's four voltages (vbp, vcp, vcn, and vbn for the CMFB) from the one current on iref; the CMFB's output cmfb on the core's fold sinks; the outputs to the CMFB's sensing capacitors.

![ota: top schematic](svg/ota.svg)

### ota_core: folded cascode

PMOS tail and input pair folding into NMOS sinks; NMOS and PMOS cascodes form the outputs. The sinks' gate is the common-mode control (pin cmfb). Devices: M0 (tail source); M1 M2 (input pair); M3 M4 (fold sink); M5 M6 (n cascode); M7 M8 (p cascode); M9 M10 (p source).

![ota_core schematic](svg/ota_core.svg)

### ota_bias: bias network

Every gate bias from iref: NMOS mirrors of the reference diode feed one branch per voltage; each branch ends in a replica of the devices it biases, so vbp sets the PMOS sources' current, the cascode gates keep the sources and sinks at the Vds the sizing chose, and vbn (a replica of the sinks) is the CMFB's reference. Devices: MB1 (reference diode (iref)); MB2 (vbp branch mirror); MB3 (vbp diode (p-source replica)); MB4 (vcp branch mirror); MB5 (vcp stack: lower diode, Vsg = p source's Vds); MB6 (vcp stack: p-cascode replica diode); MB7 (vcn branch mirror); MB8 (vcn stack: n-cascode replica diode); MB9 (vcn stack: sink replica diode, Vgs = sink's Vds); MB10 (vbn branch mirror); MB11 (vbn diode (sink replica, CMFB reference)).

![ota_bias schematic](svg/ota_bias.svg)

### ota_cmfb: switched-capacitor CMFB (Castello)

The hold capacitors CC1, CC2 sit between each output and cmfb and sense the output common mode. In phase 1 each switched capacitor CS1, CS2 is charged to vocm - vbn; in phase 2 it is connected across its hold capacitor, so that cmfb settles, over a few cycles, where the hold capacitors carry that same voltage: the output common mode at vocm with the sinks' gate at vbn (their bias current). Transmission gates switch the output and vocm side, NMOS switches the low cmfb and vbn side. Devices: CC1 (CMFB hold capacitor (outp)); CS1 (CMFB switched capacitor (outp side)); MN1 MN5 (switch n, to vocm in phi1); MP1 MP5 (switch p, to vocm in phi1); MN2 (switch n, to outp in phi2); MP2 (switch p, to outp in phi2); MN3 MN7 (switch n, to vbn in phi1); MN4 MN8 (switch n, to cmfb in phi2); CC2 (CMFB hold capacitor (outn)); CS2 (CMFB switched capacitor (outn side)); MN6 (switch n, to outn in phi2); MP6 (switch p, to outn in phi2).

![ota_cmfb schematic](svg/ota_cmfb.svg)

## Sizing (from the device tables)

VDD = 3.3 V. Input device current 5.0 uA, cascode branch 10.0 uA, fold sink 15.0 uA: core 30.0 uA; bias network 5.0 uA (iref 1.0 uA and four branches of 1.0 uA).

### Core (ota_core)

| role | devices | model | gm/ID (1/V) | L (um) | W (um) | nf | I (uA) | density (uA/um) | Vgs (V) | gm (uS) | gm/gds | fT (MHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| input pair | M1 M2 | sg13_hv_pmos | 10 | 1.60 | 18.6 | 4 | 5.0 | 0.268 | 0.800 | 50.0 | 1476 | 85 |
| fold sink | M3 M4 | sg13_hv_nmos | 27 | 0.90 | 453.1 | 46 | 15.0 | 0.033 | 0.554 | 405.0 | 139 | 73 |
| n cascode | M5 M6 | sg13_hv_nmos | 11 | 1.80 | 17 | 4 | 10.0 | 0.586 | 0.727 | 110.0 | 195 | 186 |
| p cascode | M7 M8 | sg13_hv_pmos | 10 | 1.60 | 37.2 | 8 | 10.0 | 0.268 | 0.800 | 100.0 | 1476 | 85 |
| p source | M9 M10 | sg13_hv_pmos | 4 | 4.00 | 12.2 | 4 | 10.0 | 0.822 | 1.144 | 40.0 | 1072 | 39 |
| tail source | M0 | sg13_hv_pmos | 4 | 4.00 | 12.2 | 4 | 10.0 | 0.822 | 1.144 | 40.0 | 1072 | 39 |

### Bias network (ota_bias)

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

### Switched-capacitor CMFB (ota_cmfb)

CC1, CC2: 14.60 x 14.60 um (322.1 fF, 13 units' area); CS1, CS2: 5.75 x 5.75 um (50.5 fF, 2 units' area). Switches: NMOS 0.3/0.45 um, PMOS 0.3/0.40 um (transmission gates on the output and vocm side).

The loop's loads per output with this input pair (Cgg 92.7 fF a side): cl1_phi2 245.1 fF; cl1_phi1 211.2 fF; cl2_phi2 161.7 fF; cl2_phi1 117.7 fF; the smallest, 117.7 fF, is the bench load for the phase margin.

### Hand analysis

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

## Benches

Parameters (`ota/ota_params.csv`, written by `ota/ota_size.tcl`):

- `vicm` = 1.2: input common mode (at most 1.46 V keeps the tail saturated)
- `vocm` = 1.65: output common mode: the loop's vcm, mid-supply for the widest swing
- `iref` = 1e-6: reference current into the iref pin
- `cl` = 1.177e-13: bench load per output: the loop's smallest (second integrator, phi1), the phase margin's worst case
- `cl_max` = 2.451e-13: the loop's largest load per output (first integrator, phi2)
- `i1` = 5e-6: input device current
- `i2` = 10e-6: cascode branch current
- `i3` = 1.5e-05: fold sink current i1+i2
- `ibias` = 5e-06: bias network: iref and four branches
- `vmp` = 0.7: Vds the bias holds across the PMOS sources: vdsat + 200 mV (MB5 Vsg)
- `vmn` = 0.5544: Vds the bias holds across the NMOS sinks: their own Vgs (MB9 replica)
- `vsig` = 0.1: transient drive amplitude per side
- `fsig` = 100e3: transient drive frequency
- `cm_kick` = 0.3: CMFB bench: the output common mode starts this far above vocm
- `cm_err_max` = 0.05: CMFB bench: largest output common-mode error after settling (the swing's headroom is 0.5 V a side)
- `cm_cycles` = 40: CMFB bench: clock cycles simulated
- `cm_settle_max` = 20: CMFB bench: cycles within which the error must enter cm_err_max
- `t_period` = 7.8125e-07: clock period (loop_sizes.csv)
- `vos_sigma_max` = 6e-3: design target: input offset sigma at tt
- `vn_band_max` = 60e-6: design target: input-referred noise 20 Hz..10 kHz at tt (the loop's budget allows 42 uVrms of 1/f)
- `pm_cm_min` = 45: design target: the CMFB loop's phase margin (it settles the common mode, not the signal)
- `cc` = 3.221e-13: CMFB hold capacitor per output (CC1, CC2), part of the OTA's own load
- `cs_cmfb` = 5.051e-14: CMFB switched capacitor per side (CS1, CS2), across CC in phi2

Every bench holds the top cell `ota` (its bias from iref, its CMFB clocked or held as below) and runs at each corner on the schematic (xschem netlist) and on the extracted layout (Magic, R and C; its capacitance held against the layout's own estimate, see Layout), unless said otherwise.

**`ota_tb_ac.sch`** (bench ac): Open loop, differential AC into `cl` per output (the loop's smallest load, the phase margin's worst case); a 1 GH unity loop holds the DC operating point, so offset from mismatch cannot rail the outputs: DC gain, unity-gain frequency, phase margin, supply current.

![ota_tb_ac](svg/ota_tb_ac.svg)

**`ota_tb_dc.sch`** (bench dc): Open-loop DC transfer: the gain by a central difference of +-10 uV, the check of the AC gain.

![ota_tb_dc](svg/ota_tb_dc.svg)

**`ota_tb_loop.sch`** (benches loop, tran): Unity feedback with a Middlebrook probe in each path: the loop gain and its phase margin at beta = 1 (the check of the open loop's). The same drawing driven by a sine averages the supply current over whole periods (tran).

![ota_tb_loop](svg/ota_tb_loop.svg)

**`ota_tb_swing.sch`** (benches swing, mc): A DC servo holds the differential output at each of 101 targets across +-gain_swing (loop/loop_sizes.csv) and the incremental gain d vod / d vid is read along it: its least value is the spec row ota_gain; a wider sweep finds where the gain falls 20 dB under its centre. With mismatch (mc) each sample runs the same servo sweep.

![ota_tb_swing](svg/ota_tb_swing.svg)

**`ota_tb_slew.sch`** (bench slew): The first integrator of the loop in its integrating phase (cs1, ci1, cs2 from loop/loop_sizes.csv) given the loop's largest step at once: slew rate, settling to 0.1 %, the error left at t_settle.

![ota_tb_slew](svg/ota_tb_slew.svg)

**`ota_tb_noise.sch`** (bench noise): Output noise with the inputs held by the DC loop, referred to the input: the spectrum, its white floor, the 1/f corner, the total in 20 Hz..10 kHz and each device's share.

![ota_tb_noise](svg/ota_tb_noise.svg)

**`ota_tb_psrr.sch`** (bench psrr): Unity feedback with AC on the supply: the differential output's response, the worst of the Monte Carlo samples (a symmetric cell turns none of it differential); schematic, tt.

![ota_tb_psrr](svg/ota_tb_psrr.svg)

**`ota_tb_cmfb.sch`** (bench cmfb): Unity feedback with the phases running: the output common mode starts cm_kick above vocm and the clocked CMFB brings it back; its error at the end of each phase, the cycle from which it stays inside cm_err_max.

![ota_tb_cmfb](svg/ota_tb_cmfb.svg)

**`ota_tb_cmloop.sch`** (bench cmloop): The three cells with the CMFB loop broken between the CMFB's output and the sinks' gates by a probe, phase 2 held: the common-mode loop gain, its unity-gain frequency and phase margin. Schematic only (the extraction has no place to break the net).

![ota_tb_cmloop](svg/ota_tb_cmloop.svg)

**The CMFB's DC hold.** The CMFB is switched-capacitor: in a DC or small-signal analysis its node (cmfb, the sinks' gate) holds charge only and has no DC value. Every bench but cmloop (whose drawing holds its own) gets, inside the OTA and only in its run folder, a current source that pulls cmfb with 0.1 uS to the voltage the clocked CMFB settles to, v(vbn) + (v(outp) + v(outn))/2 - v(vocm) (Castello's steady state: no charge moves when the switched capacitors' voltage equals the hold capacitors'). It acts in the operating point, the .dc sweeps, and the .ac and .noise analyses linearized around it, where it touches the common mode only, below about 20 kHz. In the cmfb bench it lets go after time 0 and the clocks act alone: that bench checks the steady state assumed here against the clocked circuit (the independent check on vocm_meas below). 0.1 uS because the off switches and the sinks' gates leak picoamperes, which a teraohm did not outpull, and 1 uS failed one .dc sweep in 300 Monte Carlo samples.

Corners (spec/spec.tcl):

| corner | MOS | CAP | temperature | VDD |
|---|---|---|---|---|
| tt | mos_tt | cap_typ | 27 C | 3.3 V |
| ss_hot | mos_ss | cap_wcs | 85 C | 3.3 V |
| ff_cold | mos_ff | cap_bcs | -40 C | 3.3 V |
| ss_cold | mos_ss | cap_wcs | -40 C | 3.3 V |
| ff_hot | mos_ff | cap_bcs | 85 C | 3.3 V |
| sf | mos_sf | cap_typ | 27 C | 3.3 V |
| fs | mos_fs | cap_typ | 27 C | 3.3 V |

## Figures at each corner, before (sch) and after (pex) extraction

Schematic (xschem netlist):

| figure | role | tt | ss_hot | ff_cold | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| *open loop and gain over the swing* | | | | | | | | |
| least incremental gain over the swing (dB) | spec row ota_gain | 69.36 | 70.01 | 68.07 | 66.88 | 70.69 | 69.27 | 69.42 | 
| swing it is taken over (V, differential, +-) | loop_sizes.csv | 1.15 | 1.15 | 1.15 | 1.15 | 1.15 | 1.15 | 1.15 | 
| incremental gain at vod = 0, servo (dB) |  | 71.09 | 71.80 | 69.79 | 69.19 | 72.23 | 71.11 | 71.07 | 
| output limit: gain 20 dB under its centre (V, differential) | behavioural view's clip | 1.90 | 1.88 | 1.92 | 1.72 | 2.04 | 1.86 | 1.94 | 
| DC gain, .ac at 1 Hz (dB) | check of the servo at vod = 0 | 71.09 | 71.80 | 69.79 | 69.19 | 72.23 | 71.11 | 71.07 | 
| DC gain, .dc difference (dB) | check of the .ac gain | 71.09 | 71.80 | 69.79 | 69.19 | 72.23 | 71.11 | 71.07 | 
| loop gain at DC, beta = 1 (dB) | check of the .ac gain | 71.09 | 71.80 | 69.79 | 69.19 | 72.23 | 71.11 | 71.07 | 
| unity-gain frequency into cl (MHz) |  | 16.54 | 13.62 | 20.61 | 17.25 | 16.29 | 16.68 | 16.39 | 
| loop-gain crossover (MHz) | check of the UGF | 13.84 | 11.59 | 16.89 | 14.60 | 13.44 | 13.92 | 13.75 | 
| phase margin (deg) | spec row ota_pm | 74.5 | 75.9 | 72.4 | 75.0 | 73.5 | 74.2 | 74.7 | 
| phase margin, loop-gain probe (deg) | check of the phase margin | 77.0 | 78.0 | 75.6 | 77.3 | 76.4 | 76.8 | 77.2 | 
| *supply* | | | | | | | | |
| supply current, op, core and bias (uA) |  | 34.89 | 35.04 | 34.66 | 34.48 | 35.19 | 34.86 | 34.93 | 
| supply current, transient average (uA) | check of the current | 34.89 | 35.04 | 34.66 | 34.48 | 35.19 | 34.86 | 34.93 | 
| *large signal* | | | | | | | | |
| slew rate, first integrator's largest step (V/us) | behavioural view's slew | 14.76 | 14.11 | 15.37 | 13.85 | 15.68 | 14.75 | 14.78 | 
| settling to 0.1 % of that step (ns) | the loop gives t_settle | 183.0 | 200.7 | 166.9 | 180.7 | 183.8 | 182.3 | 183.8 | 
| error left at t_settle (relative) |  | 2.7e-06 | 4.0e-06 | 2.1e-06 | 8.3e-07 | 2.8e-06 | 5.3e-07 | 7.9e-07 | 
| *noise (input-referred, differential)* | | | | | | | | |
| total in 20 Hz..10 kHz (uVrms) | target vn_band_max at tt | 32.96 | 36.71 | 28.86 | 31.53 | 33.53 | 32.95 | 32.99 | 
| total in 20 Hz..10 kHz, trapezoid (uVrms) | check of the total | 33.03 | 36.75 | 28.96 | 31.63 | 33.59 | 33.02 | 33.06 | 
| white floor (nV/rtHz) |  | 71.2 | 82.2 | 59.5 | 61.7 | 79.2 | 70.6 | 71.9 | 
| density at 1 kHz (nV/rtHz) |  | 407.5 | 452.3 | 358.3 | 392.0 | 412.5 | 407.7 | 407.6 | 
| density at 10 Hz (nV/rtHz) |  | 4434 | 4961 | 3861 | 4213 | 4540 | 4423 | 4447 | 
| 1/f corner (kHz) | density^2 twice the floor's | 31.6 | 28.2 | 35.5 | 39.8 | 25.1 | 31.6 | 28.2 | 
| *common-mode feedback* | | | | | | | | |
| output common mode, DC hold (V) | small-signal benches | 1.6513 | 1.6512 | 1.6512 | 1.6511 | 1.6513 | 1.6512 | 1.6513 | 
| output common mode, clocked steady state (V) | check of the hold | 1.6569 | 1.6559 | 1.6580 | 1.6558 | 1.6569 | 1.6553 | 1.6571 | 
| CM error after settling, largest of the last 4 phase ends (mV) | target cm_err_max | 9.4 | 8.1 | 11.0 | 7.9 | 9.7 | 7.7 | 9.8 | 
| CM error at the last phase end (mV) |  | 4.4 | 3.7 | 5.1 | 3.9 | 4.0 | 3.1 | 4.4 | 
| cycles to settle inside cm_err_max (from a cm_kick start) | target cm_settle_max | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 14.0 | 
| CM loop gain at DC (dB) |  | 55.6 | 56.8 | 54.1 | 55.7 | 55.2 | 55.7 | 55.6 | 
| CM loop unity-gain frequency (MHz) |  | 24.98 | 23.07 | 26.99 | 29.20 | 21.30 | 25.14 | 24.82 | 
| CM loop phase margin (deg) | target pm_cm_min | 62.8 | 62.6 | 62.6 | 60.4 | 65.0 | 62.6 | 63.1 | 

Extracted layout (Magic, R and C):

| figure | role | tt | ss_hot | ff_cold | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|---|---|---|
| *open loop and gain over the swing* | | | | | | | | |
| least incremental gain over the swing (dB) | spec row ota_gain | 69.37 | 70.02 | 68.08 | 66.89 | 70.70 | 69.28 | 69.43 | 
| swing it is taken over (V, differential, +-) | loop_sizes.csv | 1.15 | 1.15 | 1.15 | 1.15 | 1.15 | 1.15 | 1.15 | 
| incremental gain at vod = 0, servo (dB) |  | 71.11 | 71.81 | 69.80 | 69.20 | 72.24 | 71.12 | 71.08 | 
| output limit: gain 20 dB under its centre (V, differential) | behavioural view's clip | 1.90 | 1.88 | 1.92 | 1.72 | 2.04 | 1.86 | 1.94 | 
| DC gain, .ac at 1 Hz (dB) | check of the servo at vod = 0 | 71.10 | 71.81 | 69.80 | 69.20 | 72.24 | 71.12 | 71.08 | 
| DC gain, .dc difference (dB) | check of the .ac gain | 71.10 | 71.80 | 69.80 | 69.20 | 72.23 | 71.12 | 71.07 | 
| loop gain at DC, beta = 1 (dB) | check of the .ac gain | 71.11 | 71.81 | 69.80 | 69.20 | 72.24 | 71.12 | 71.08 | 
| unity-gain frequency into cl (MHz) |  | 13.28 | 11.08 | 16.29 | 14.00 | 12.91 | 13.38 | 13.19 | 
| loop-gain crossover (MHz) | check of the UGF | 11.22 | 9.48 | 13.56 | 11.94 | 10.79 | 11.29 | 11.15 | 
| phase margin (deg) | spec row ota_pm | 67.2 | 68.6 | 65.2 | 67.7 | 66.3 | 66.8 | 67.6 | 
| phase margin, loop-gain probe (deg) | check of the phase margin | 70.7 | 71.7 | 69.2 | 70.9 | 70.1 | 70.4 | 71.0 | 
| *supply* | | | | | | | | |
| supply current, op, core and bias (uA) |  | 34.80 | 34.96 | 34.56 | 34.38 | 35.11 | 34.77 | 34.84 | 
| supply current, transient average (uA) | check of the current | 34.80 | 34.96 | 34.56 | 34.38 | 35.11 | 34.77 | 34.84 | 
| *large signal* | | | | | | | | |
| slew rate, first integrator's largest step (V/us) | behavioural view's slew | 12.53 | 12.05 | 12.95 | 11.83 | 13.20 | 12.52 | 12.54 | 
| settling to 0.1 % of that step (ns) | the loop gives t_settle | 181.8 | 199.6 | 164.8 | 180.0 | 181.3 | 180.2 | 183.5 | 
| error left at t_settle (relative) |  | 4.1e-07 | 1.8e-07 | 9.8e-07 | 6.3e-07 | 1.6e-07 | 5.0e-07 | 3.5e-07 | 
| *noise (input-referred, differential)* | | | | | | | | |
| total in 20 Hz..10 kHz (uVrms) | target vn_band_max at tt | 32.93 | 36.69 | 28.83 | 31.51 | 33.51 | 32.92 | 32.97 | 
| total in 20 Hz..10 kHz, trapezoid (uVrms) | check of the total | 32.98 | 36.70 | 28.91 | 31.58 | 33.54 | 32.97 | 33.01 | 
| white floor (nV/rtHz) |  | 70.3 | 81.2 | 58.6 | 60.7 | 78.3 | 69.7 | 71.0 | 
| density at 1 kHz (nV/rtHz) |  | 407.0 | 451.8 | 357.9 | 391.5 | 412.1 | 407.2 | 407.1 | 
| density at 10 Hz (nV/rtHz) |  | 4431 | 4957 | 3858 | 4210 | 4537 | 4420 | 4444 | 
| 1/f corner (kHz) | density^2 twice the floor's | 31.6 | 28.2 | 35.5 | 39.8 | 25.1 | 31.6 | 31.6 | 
| *common-mode feedback* | | | | | | | | |
| output common mode, DC hold (V) | small-signal benches | 1.6513 | 1.6512 | 1.6513 | 1.6512 | 1.6514 | 1.6512 | 1.6514 | 
| output common mode, clocked steady state (V) | check of the hold | 1.6697 | 1.6683 | 1.6713 | 1.6683 | 1.6711 | 1.6695 | 1.6699 | 
| CM error after settling, largest of the last 4 phase ends (mV) | target cm_err_max | 21.8 | 20.1 | 23.7 | 20.1 | 23.6 | 21.5 | 22.1 | 
| CM error at the last phase end (mV) |  | 17.6 | 16.5 | 19.0 | 16.6 | 18.5 | 17.5 | 17.7 | 
| cycles to settle inside cm_err_max (from a cm_kick start) | target cm_settle_max | 15.0 | 14.0 | 15.0 | 14.0 | 15.0 | 14.0 | 15.0 | 

The CMFB loop probe breaks the net between two cells and runs on the schematic only; the clocked CMFB bench runs on both views.

### Open loop: gain and phase

![Open-loop Bode plot at every corner, sch solid, pex dashed](plots/ota_bode.svg)

### Gain over the output swing

![Incremental gain over the output swing, with the ota_gain row's limit](plots/ota_swing.svg)

### Noise

![Input-referred noise spectrum with the 20 Hz..10 kHz band and the 1/f corner](plots/ota_noise.svg)

Share of the band's noise power by device (tt, schematic; devices of at least 1 %):

| devices | role | rms each (uV) | share of the power |
|---|---|---|---|
| M3 M4 | fold sink | 20.24 | 75 % |
| M1 M2 | input pair | 8.45 | 13 % |
| M9 M10 | p source | 7.85 | 11 % |

### Common-mode feedback

![Output common-mode error at the end of each phase from a start cm_kick off](plots/ota_cm_settle.svg)

![CMFB loop gain and phase by the probe](plots/ota_cm_loop.svg)

### Design targets (ota/ota_params.csv)

| target | limit | corner/view | value | verdict |
|---|---|---|---|---|
| `vos_sigma_max`: input offset sigma at tt | <= 6 mV | tt/sch | 4.122 mV | met |
| `vn_band_max`: input-referred noise 20 Hz..10 kHz at tt (the loop's budget allows 42 uVrms of 1/f) | <= 60 uVrms | tt/sch | 32.96 uVrms | met |
|  | <= 60 uVrms | tt/pex | 32.93 uVrms | met |
| `pm_cm_min`: the CMFB loop's phase margin (it settles the common mode, not the signal) | >= 45 deg | tt/sch | 62.81 deg | met |
|  | >= 45 deg | ss_hot/sch | 62.6 deg | met |
|  | >= 45 deg | ff_cold/sch | 62.57 deg | met |
|  | >= 45 deg | ss_cold/sch | 60.36 deg | met |
|  | >= 45 deg | ff_hot/sch | 65.04 deg | met |
|  | >= 45 deg | sf/sch | 62.55 deg | met |
|  | >= 45 deg | fs/sch | 63.07 deg | met |
| `cm_err_max`: largest output common-mode error after settling (the swing's headroom is 0.5 V a side) | <= 50 mV | tt/sch | 9.449 mV | met |
|  | <= 50 mV | ss_hot/sch | 8.139 mV | met |
|  | <= 50 mV | ff_cold/sch | 10.97 mV | met |
|  | <= 50 mV | ss_cold/sch | 7.926 mV | met |
|  | <= 50 mV | ff_hot/sch | 9.733 mV | met |
|  | <= 50 mV | sf/sch | 7.74 mV | met |
|  | <= 50 mV | fs/sch | 9.756 mV | met |
|  | <= 50 mV | tt/pex | 21.79 mV | met |
|  | <= 50 mV | ss_hot/pex | 20.14 mV | met |
|  | <= 50 mV | ff_cold/pex | 23.73 mV | met |
|  | <= 50 mV | ss_cold/pex | 20.09 mV | met |
|  | <= 50 mV | ff_hot/pex | 23.59 mV | met |
|  | <= 50 mV | sf/pex | 21.47 mV | met |
|  | <= 50 mV | fs/pex | 22.12 mV | met |
| `cm_settle_max`: cycles within which the error must enter cm_err_max | <= 20 cycles | tt/sch | 14 cycles | met |
|  | <= 20 cycles | ss_hot/sch | 14 cycles | met |
|  | <= 20 cycles | ff_cold/sch | 14 cycles | met |
|  | <= 20 cycles | ss_cold/sch | 14 cycles | met |
|  | <= 20 cycles | ff_hot/sch | 14 cycles | met |
|  | <= 20 cycles | sf/sch | 14 cycles | met |
|  | <= 20 cycles | fs/sch | 14 cycles | met |
|  | <= 20 cycles | tt/pex | 15 cycles | met |
|  | <= 20 cycles | ss_hot/pex | 14 cycles | met |
|  | <= 20 cycles | ff_cold/pex | 15 cycles | met |
|  | <= 20 cycles | ss_cold/pex | 14 cycles | met |
|  | <= 20 cycles | ff_hot/pex | 15 cycles | met |
|  | <= 20 cycles | sf/pex | 14 cycles | met |
|  | <= 20 cycles | fs/pex | 15 cycles | met |

### Against the specification

| row | limit (brief) | corner/view | value | verdict |
|---|---|---|---|---|
| ota_gain | >= 60 dB (60) | tt/sch | 69.36 dB | pass |
| ota_gain | >= 60 dB (60) | tt/pex | 69.37 dB | pass |
| ota_gain | >= 60 dB (60) | tt/mc | 68.90 dB | pass |
| ota_gain | >= 60 dB (60) | ss_hot/sch | 70.01 dB | pass |
| ota_gain | >= 60 dB (60) | ss_hot/pex | 70.02 dB | pass |
| ota_gain | >= 60 dB (60) | ff_cold/sch | 68.07 dB | pass |
| ota_gain | >= 60 dB (60) | ff_cold/pex | 68.08 dB | pass |
| ota_gain | >= 60 dB (60) | ss_cold/sch | 66.88 dB | pass |
| ota_gain | >= 60 dB (60) | ss_cold/pex | 66.89 dB | pass |
| ota_gain | >= 60 dB (60) | ff_hot/sch | 70.69 dB | pass |
| ota_gain | >= 60 dB (60) | ff_hot/pex | 70.70 dB | pass |
| ota_gain | >= 60 dB (60) | sf/sch | 69.27 dB | pass |
| ota_gain | >= 60 dB (60) | sf/pex | 69.28 dB | pass |
| ota_gain | >= 60 dB (60) | fs/sch | 69.42 dB | pass |
| ota_gain | >= 60 dB (60) | fs/pex | 69.43 dB | pass |
| ota_pm | >= 60 deg (60) | tt/sch | 74.50 deg | pass |
| ota_pm | >= 60 deg (60) | tt/pex | 67.23 deg | pass |
| ota_pm | >= 60 deg (60) | ss_hot/sch | 75.90 deg | pass |
| ota_pm | >= 60 deg (60) | ss_hot/pex | 68.64 deg | pass |
| ota_pm | >= 60 deg (60) | ff_cold/sch | 72.44 deg | pass |
| ota_pm | >= 60 deg (60) | ff_cold/pex | 65.19 deg | pass |
| ota_pm | >= 60 deg (60) | ss_cold/sch | 75.03 deg | pass |
| ota_pm | >= 60 deg (60) | ss_cold/pex | 67.70 deg | pass |
| ota_pm | >= 60 deg (60) | ff_hot/sch | 73.50 deg | pass |
| ota_pm | >= 60 deg (60) | ff_hot/pex | 66.25 deg | pass |
| ota_pm | >= 60 deg (60) | sf/sch | 74.25 deg | pass |
| ota_pm | >= 60 deg (60) | sf/pex | 66.83 deg | pass |
| ota_pm | >= 60 deg (60) | fs/sch | 74.75 deg | pass |
| ota_pm | >= 60 deg (60) | fs/pex | 67.64 deg | pass |
| psrr_1k | none: measured and printed | tt/sch | 73.27 dB | info |

### Independent checks

Each figure against a second simulation that measures the same thing another way (`ota/ota_checks.tcl`, the tests' gates); the largest difference over the corners and views that ran:

| figure | check | tolerance | largest difference (corner/view) | within | why |
|---|---|---|---|---|---|
| a0_db (ac) | a0_fd_db (dc) | 0.5 | 0.0057 (ss_hot/pex) | yes (14) | DC gain: .ac at 1 Hz against a .dc central difference (a factor of 2 is 6 dB) |
| a0_db (ac) | t0_db (loop) | 0.5 | 0.0009 (ss_hot/sch) | yes (14) | DC gain against the loop gain at DC in unity feedback (beta = 1) |
| a_0_db (swing) | a0_db (ac) | 0.1 | 0.000724 (ff_hot/pex) | yes (14) | the servo's incremental gain at vod = 0 against .ac at 1 Hz |
| pm (ac) | pm_lg (loop) | 5 | 4.06 (ff_cold/pex) | yes (14) | phase margin: open-loop .ac against the Middlebrook loop-gain probe (the loop adds the input pair's gate capacitance, about a fifth of the ac bench's load, to the output: a few degrees more; a margin read from the wrong side is 35 degrees off) |
| ugf (ac) | ugf_lg (loop) | 25.0 % | 18.03 % (ff_cold/sch) | yes (14) | unity-gain frequency against the loop gain's crossover (lower by the input pair's share of the load, about a fifth; a factor of 2 is 50 %) |
| ivdd (ac) | itran (tran) | 1.0 % | 0.00 % (ff_cold/pex) | yes (14) | supply current at the operating point against a transient average |
| vn_band (noise) | vn_band_cl (loop) | 3.0 % | 0.61 % (ss_hot/pex) | yes (14) | noise in 20 Hz..10 kHz: the open-loop bench's input-referred total against the output noise in unity feedback, the loop bench's own .noise run of another circuit (in band its gain A/(1+A) is 1 within 1/A; 0.6 % apart measured); a factor of 2, or a density taken for its square, is far past 3 % |
| vocm_meas (ac) | cm_hold_state (cmfb) | 0.05 | 0.02 (ff_cold/pex) | yes (14) | output common mode: the small-signal benches' DC hold against the clocked CMFB's steady state (its last four phase ends); they differ by the CMFB's own offset from charge injection (5..25 mV), which the CMFB bench bounds by cm_err_max, 50 mV; a hold off by the kick (0.3 V) or of the wrong sign is far past it |

## Monte Carlo (mismatch sections, tt, schematic, fixed seed)

| runs | Vos mean (mV) | Vos sigma (mV) | max abs Vos (mV) | least gain over the swing: mean (dB) | sigma (dB) | worst (dB, spec row) | gain at vod = 0: mean (dB) | worst (dB) | current mean (uA) | current sigma (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| 300 | 0.12 | 4.12 | 10.21 | 69.33 | 0.147 | 68.90 | 71.09 | 70.70 | 34.90 | 0.835 |

![Input offset histogram of the Monte Carlo samples with the Gaussian of the same mean and sigma and the target](plots/ota_mc_vos.svg)

The sizing's hand estimate of the offset sigma (Pelgrom, the kit's coefficients, `ota/ota_hand.csv`) is 4.29 mV; a sigma estimated from 300 samples is known to about +-4 %.

Each sample's offset against the offset its own draws predict (every device's drawn threshold, mobility, length and width deviation, read back from ngspice, times its measured sensitivity; `ota/ota_offset.tcl`, 5 % gates): sigma ratio 1.0002, rms difference 29.3 uV. The linear sigma from the sensitivities is 4.242 mV (threshold 4.196, mobility 0.220, length 0.578, width 0.073 mV; the bias network and the CMFB move both sides alike), the population's sigma that the samples estimate.

Supply rejection at 1 kHz (`ota_tb_psrr`, unity feedback, the same mismatch sections; a symmetric cell rejects the supply perfectly, so the figure is the worst sample):

| samples | differential PSRR, worst (dB, spec row psrr_1k) | best (dB) |
|---|---|---|
| 300 | 73.3 | 151.0 |

The supply's common-mode path is not reported: at 1 kHz it runs through the bench's DC hold of the CMFB node, which stands for the clocked CMFB at DC only (a .dc step of the supply and the 1 kHz .ac disagree there by tens of dB, while the differential figures agree within 0.1 dB: tests/test_ota.tcl).

## Layout

![OTA layout: ota_core above, ota_bias and ota_cmfb below](ota_layout.png)

| cell | size (um) | DRC violations (KLayout: main, extra and antenna rules; density off) | LVS against the xschem netlist | guard rings around every gate | extraction (Magic, R and C) |
|---|---|---|---|---|---|
| ota | 106.92 x 118.66 = 12687 um2 | 0 | match | pass | pass |
| ota_core | 103.14 x 62.61 = 6458 um2 | 0 | match | pass | in the top's |
| ota_bias | 55.68 x 38.68 = 2154 um2 | 0 | match | pass | in the top's |
| ota_cmfb | 48.94 x 49.65 = 2430 um2 | 0 | match | pass | in the top's |

The extraction: devices 210, cap_cmim 4, resistors 2027, capacitors 208, extract_warnings 26; the net cmfb kept by name: yes; an operating point with the kit's models: ok (the benches then run on it as the pex view).

The extraction's parasitic capacitance (its C cards, a coupling counted on both of its nets) is held against an estimate made from the GDS alone (`ota/pex_cap.py`: each net's conductor areas, fringes and sidewalls in KLayout times the kit's nominal coefficients from its Magic extraction rules), every net within 0.6..1.4 of its estimate and the total within 0.7..1.0: **pass**. In all 1069 fF extracted against 1265 fF estimated (ratio 0.85). The ten largest nets:

| net | extracted (fF) | estimate (fF) | ratio |
|---|---|---|---|
| vss | 470.2 | 557.0 | 0.84 |
| vdd | 299.9 | 341.8 | 0.88 |
| cmfb | 252.7 | 279.3 | 0.90 |
| ota_core.f2 | 146.1 | 197.6 | 0.74 |
| ota_core.f1 | 147.7 | 197.4 | 0.75 |
| vcp | 88.8 | 100.5 | 0.88 |
| outp | 80.1 | 99.1 | 0.81 |
| vbp | 94.4 | 96.5 | 0.98 |
| vcn | 77.6 | 90.9 | 0.85 |
| outn | 64.5 | 88.5 | 0.73 |


Placement in the top (cell origins, um): ota_core 0 0 ota_bias -24.870 -68.095 ota_cmfb 28.840 -68.385.

## Planted faults

Each a patch (`tests/cases/faults/NAME.patch`, marked a deliberate test bug) applied to a copy of the sources by `tests/faults.tcl`, whose own flow runs the step that must catch it; CI fails unless its gate does. Schematic faults are held by the bench that must fail at every corner of its row; layout faults by DRC or LVS of the top.

| fault | side | planted | gate | what the gate saw | caught |
|---|---|---|---|---|---|
| lcas | schematic | lcas, the brief's "cascode L cut to minimum". | ota_gain (least incremental gain over the loop's swing), every corner of the row | tt 57.52; ss_hot 58.05; ff_cold 56.55 | yes |
| cmfb_open_sch | schematic | cmfb_open_sch, the brief's "CMFB net opened", in the schematic. | cmfb bench (output common mode within cm_err_max), every corner of ota_gain | tt 1.65; ss_hot 1.65; ff_cold 1.65 | yes |
| spacing | layout | metal2 bump from outn to 0.10 um of inp at y=-11.350 in ota_core | drc | drc_count 1; lvs match; drc_rule M2.b 1 | yes |
| missize | layout | M1 drawn with W per finger x0.8 in ota_core | lvs | drc_count 0; lvs mismatch; device XCORE.M1: property mismatch, W layout 14.88 schematic 18.6, L layout 1.6 schematic 1.6 | yes |
| open | layout | cmfb tracks left without their vias to the cmfb trunk in ota_core | lvs | drc_count 0; lvs mismatch; device XCORE.M3: unmatched (status 0), W layout - schematic 453.1, L layout - schematic 0.9 | yes |
| short | layout | metal2 bridge vcn-cmfb at y=-43.365 in ota_core | lvs | drc_count 0; lvs mismatch; device XCMFB.CC1: unmatched (status 0) | yes |
| cmfb_open | layout | cmfb track cut between ota_cmfb and ota_core (the stub from the core's pin at x=48.000 left out) | lvs | drc_count 0; lvs mismatch; device XCORE.M4: unmatched (status 0), W layout 453.1 schematic 453.1, L layout 0.9 schematic 0.9 | yes |

The schematic faults' values: lcas the least gain over the swing (dB) against the ota_gain row; cmfb_open_sch the CMFB bench's error after settling (V) against cm_err_max.

## Known limits

**Noise of the fold sinks.** The sinks M3/M4 run in weak inversion (gm/ID 26.7 at tt in the operating point), as wide as their current allows at twice the kit's minimum length: the length keeps their output resistance low enough that a cascode cut to the minimum fails the gain row, the width lowers their 1/f noise and offset; their noise current reaches the input multiplied by gm3/gm1 = 8.0 against the input pair's own, so they carry 75 % of the band's noise power at tt. The white floor is 71.2 nV/rtHz against the sizing's hand figure of 65.5 nV/rtHz, in which the sinks' thermal noise comes first. The 1/f corner, 31.6 kHz, lies above the 10 kHz band: the band's 33.0 uVrms is mostly 1/f noise, which only chopping or larger devices would lower.

**Charge injection of the CMFB's switches.** The clocked CMFB holds the output common mode off vocm by +5.3..+8.0 mV (sch), +18.3..+21.3 mV (pex), the largest +21.3 mV at ff_cold/pex: the charge its minimum switches inject at each phase end, which the small-signal benches' DC hold does not have. It stays inside cm_err_max (50 mV) and is taken from the outputs' headroom.

**Phase margin after extraction.** The least phase margin, 65.2 deg at ff_cold/pex into the loop's smallest load, is 5.2 deg above the ota_pm row: the extraction's wiring adds capacitance at the folding nodes and lowers the non-dominant pole; a larger load only raises the margin.

**Monte Carlo size.** Offset and gain spread come from 300 samples at tt on the schematic (sigma known to about +-4 %); the extraction's mismatch is not simulated.

## The run these figures come from

The benches' figures above come from these runs of `ota/ota_bench.tcl`, which `make` runs (`ota-sim` and `ota-pexsim` of `ota/ota.mk`, the full form: every corner, Monte Carlo and PSRR at 300 runs) and `make ota-datasheet` reads; CI runs the short form only. Each record's fingerprint is that of what it simulated: its deck with the netlist (on the extraction, the layout the extraction was made from), the model files it loaded and its noise samples (`ilma::deck_print`: comments and folder prefixes left out, numbers to 12 digits). A test rebuilds every fingerprint from the committed sources without simulating (the runner's deck-only mode) and fails when one differs or when `make` would run other records: then this page is stale and its command must run again.

All records together: `88435d663f697a4e`.

<details><summary>the 121 records</summary>

| record | arguments | fingerprint |
|---|---|---|
| `ac_tt_sch` | `ac_tt_sch` | `ef3e8c7e1715bd64` |
| `dc_tt_sch` | `dc_tt_sch` | `35114d9a23b168a8` |
| `loop_tt_sch` | `loop_tt_sch` | `44923a5f78d2b698` |
| `tran_tt_sch` | `tran_tt_sch` | `501f991c1bb5b2cf` |
| `swing_tt_sch` | `swing_tt_sch` | `aeaeecd63855710b` |
| `slew_tt_sch` | `slew_tt_sch` | `bdaffffd95fa960f` |
| `noise_tt_sch` | `noise_tt_sch` | `86ae230da1b096cb` |
| `cmfb_tt_sch` | `cmfb_tt_sch` | `1b583127a7a8732d` |
| `cmloop_tt_sch` | `cmloop_tt_sch` | `cb247fab92a89c27` |
| `ac_ss_hot_sch` | `ac_ss_hot_sch` | `ec53917c35d26c37` |
| `dc_ss_hot_sch` | `dc_ss_hot_sch` | `b0bccf642dc5eb39` |
| `loop_ss_hot_sch` | `loop_ss_hot_sch` | `c165cf1b10a6bdfd` |
| `tran_ss_hot_sch` | `tran_ss_hot_sch` | `eae6acdaaf8ac6c9` |
| `swing_ss_hot_sch` | `swing_ss_hot_sch` | `c80ec9139933fc2a` |
| `slew_ss_hot_sch` | `slew_ss_hot_sch` | `b02990499c3bdbcf` |
| `noise_ss_hot_sch` | `noise_ss_hot_sch` | `2513a74b4119da2a` |
| `cmfb_ss_hot_sch` | `cmfb_ss_hot_sch` | `8e1dda0a7cde409b` |
| `cmloop_ss_hot_sch` | `cmloop_ss_hot_sch` | `55f52a659c1d0d9c` |
| `ac_ff_cold_sch` | `ac_ff_cold_sch` | `b9ded3a0e6649f90` |
| `dc_ff_cold_sch` | `dc_ff_cold_sch` | `a41de7c1882f64ca` |
| `loop_ff_cold_sch` | `loop_ff_cold_sch` | `15584fddc322011f` |
| `tran_ff_cold_sch` | `tran_ff_cold_sch` | `b376f7957acca01a` |
| `swing_ff_cold_sch` | `swing_ff_cold_sch` | `aa26832b7ba5e409` |
| `slew_ff_cold_sch` | `slew_ff_cold_sch` | `f9da4970b0a0218c` |
| `noise_ff_cold_sch` | `noise_ff_cold_sch` | `a0cf5d29ed2876a5` |
| `cmfb_ff_cold_sch` | `cmfb_ff_cold_sch` | `b59867c314952602` |
| `cmloop_ff_cold_sch` | `cmloop_ff_cold_sch` | `f877fd1f32219197` |
| `ac_ss_cold_sch` | `ac_ss_cold_sch` | `5eb4fae0b8973bde` |
| `dc_ss_cold_sch` | `dc_ss_cold_sch` | `32aec278d8e75cff` |
| `loop_ss_cold_sch` | `loop_ss_cold_sch` | `377e107ba62595e3` |
| `tran_ss_cold_sch` | `tran_ss_cold_sch` | `07b609e4164e254b` |
| `swing_ss_cold_sch` | `swing_ss_cold_sch` | `6632ccf302586a32` |
| `slew_ss_cold_sch` | `slew_ss_cold_sch` | `e1337434f9c8d9d9` |
| `noise_ss_cold_sch` | `noise_ss_cold_sch` | `09bb7b8bb6255b30` |
| `cmfb_ss_cold_sch` | `cmfb_ss_cold_sch` | `55fc57496e3cb214` |
| `cmloop_ss_cold_sch` | `cmloop_ss_cold_sch` | `4db3da9316205b80` |
| `ac_ff_hot_sch` | `ac_ff_hot_sch` | `4e152abbf97c95c3` |
| `dc_ff_hot_sch` | `dc_ff_hot_sch` | `3b8744d70bb4504b` |
| `loop_ff_hot_sch` | `loop_ff_hot_sch` | `d167168745c70828` |
| `tran_ff_hot_sch` | `tran_ff_hot_sch` | `285a8c17a40d0347` |
| `swing_ff_hot_sch` | `swing_ff_hot_sch` | `8964e46ab272e01f` |
| `slew_ff_hot_sch` | `slew_ff_hot_sch` | `418a0874ad1cd6b8` |
| `noise_ff_hot_sch` | `noise_ff_hot_sch` | `a9bd2e5cb06f138b` |
| `cmfb_ff_hot_sch` | `cmfb_ff_hot_sch` | `1b85faa6947dddc8` |
| `cmloop_ff_hot_sch` | `cmloop_ff_hot_sch` | `6cbcd580f56d509f` |
| `ac_sf_sch` | `ac_sf_sch` | `37e992b8333c9980` |
| `dc_sf_sch` | `dc_sf_sch` | `bfcdfcee4eb23094` |
| `loop_sf_sch` | `loop_sf_sch` | `0f2fca3d9b3ca8ae` |
| `tran_sf_sch` | `tran_sf_sch` | `6e7255c31767be75` |
| `swing_sf_sch` | `swing_sf_sch` | `76aa59b481f93a4f` |
| `slew_sf_sch` | `slew_sf_sch` | `bded3a71741a654c` |
| `noise_sf_sch` | `noise_sf_sch` | `7cc2821340b823f5` |
| `cmfb_sf_sch` | `cmfb_sf_sch` | `f6d3b9251da24668` |
| `cmloop_sf_sch` | `cmloop_sf_sch` | `1c4bf755869f86fc` |
| `ac_fs_sch` | `ac_fs_sch` | `f9e0fa680d4d3a65` |
| `dc_fs_sch` | `dc_fs_sch` | `003325e7cd0cc4b8` |
| `loop_fs_sch` | `loop_fs_sch` | `cf341266b2eccd5c` |
| `tran_fs_sch` | `tran_fs_sch` | `2e4dab4fafeca87a` |
| `swing_fs_sch` | `swing_fs_sch` | `bf6cec47d6d8cd0d` |
| `slew_fs_sch` | `slew_fs_sch` | `70811a60b50bb23b` |
| `noise_fs_sch` | `noise_fs_sch` | `900459a6909f0ba6` |
| `cmfb_fs_sch` | `cmfb_fs_sch` | `379d28c8ee03c452` |
| `cmloop_fs_sch` | `cmloop_fs_sch` | `4e2544ce80174575` |
| `mc tt sch 300` | `mc tt sch 300` | `16875dcda2e8c8cb` |
| `psrr tt sch 300` | `psrr tt sch 300` | `484cbf0987ac72af` |
| `ac_tt_pex` | `ac_tt_pex` | `f0f2e8d7b93ff6d0` |
| `dc_tt_pex` | `dc_tt_pex` | `7de208576acf6937` |
| `loop_tt_pex` | `loop_tt_pex` | `d167738bddad0d69` |
| `tran_tt_pex` | `tran_tt_pex` | `2d3842579c836f15` |
| `swing_tt_pex` | `swing_tt_pex` | `b07652dd329795b5` |
| `slew_tt_pex` | `slew_tt_pex` | `284d5c4263ab5713` |
| `noise_tt_pex` | `noise_tt_pex` | `102553cebdbaabcb` |
| `cmfb_tt_pex` | `cmfb_tt_pex` | `e9e8c9a98d58a7e7` |
| `ac_ss_hot_pex` | `ac_ss_hot_pex` | `82c750b2ce30ccee` |
| `dc_ss_hot_pex` | `dc_ss_hot_pex` | `b23bc1c92a158835` |
| `loop_ss_hot_pex` | `loop_ss_hot_pex` | `258c5778a7e37ad4` |
| `tran_ss_hot_pex` | `tran_ss_hot_pex` | `d1bf229905ccba18` |
| `swing_ss_hot_pex` | `swing_ss_hot_pex` | `228d1d7c137e23fe` |
| `slew_ss_hot_pex` | `slew_ss_hot_pex` | `f2d5e65e59c8a321` |
| `noise_ss_hot_pex` | `noise_ss_hot_pex` | `1556037e8d59ab01` |
| `cmfb_ss_hot_pex` | `cmfb_ss_hot_pex` | `aec0a40aa6f8c8ca` |
| `ac_ff_cold_pex` | `ac_ff_cold_pex` | `2192956404ab530e` |
| `dc_ff_cold_pex` | `dc_ff_cold_pex` | `77c127676809d268` |
| `loop_ff_cold_pex` | `loop_ff_cold_pex` | `a5442604b76d87f4` |
| `tran_ff_cold_pex` | `tran_ff_cold_pex` | `97d057034070f461` |
| `swing_ff_cold_pex` | `swing_ff_cold_pex` | `da8afbaac39f9f73` |
| `slew_ff_cold_pex` | `slew_ff_cold_pex` | `925f49ea7904adf1` |
| `noise_ff_cold_pex` | `noise_ff_cold_pex` | `03cb57d19c288bc0` |
| `cmfb_ff_cold_pex` | `cmfb_ff_cold_pex` | `02cb982f2b184751` |
| `ac_ss_cold_pex` | `ac_ss_cold_pex` | `b93ea5dfe40a671f` |
| `dc_ss_cold_pex` | `dc_ss_cold_pex` | `81f44cb71bb7ac14` |
| `loop_ss_cold_pex` | `loop_ss_cold_pex` | `46743789f79bd8b3` |
| `tran_ss_cold_pex` | `tran_ss_cold_pex` | `0462b134224e9b00` |
| `swing_ss_cold_pex` | `swing_ss_cold_pex` | `57568f40298695b9` |
| `slew_ss_cold_pex` | `slew_ss_cold_pex` | `87594537f8f0df40` |
| `noise_ss_cold_pex` | `noise_ss_cold_pex` | `74545544a701dfee` |
| `cmfb_ss_cold_pex` | `cmfb_ss_cold_pex` | `99aed30efbb9dcfe` |
| `ac_ff_hot_pex` | `ac_ff_hot_pex` | `8fb52781389d16e6` |
| `dc_ff_hot_pex` | `dc_ff_hot_pex` | `33b80ba93881b5b9` |
| `loop_ff_hot_pex` | `loop_ff_hot_pex` | `7e63f7c540de9ab8` |
| `tran_ff_hot_pex` | `tran_ff_hot_pex` | `75ade09f6d3f7998` |
| `swing_ff_hot_pex` | `swing_ff_hot_pex` | `c593f019eb7a8c68` |
| `slew_ff_hot_pex` | `slew_ff_hot_pex` | `3eecdb7822903d56` |
| `noise_ff_hot_pex` | `noise_ff_hot_pex` | `3b378360b80dd352` |
| `cmfb_ff_hot_pex` | `cmfb_ff_hot_pex` | `3b5c90b36057df46` |
| `ac_sf_pex` | `ac_sf_pex` | `cc722f52e32374c7` |
| `dc_sf_pex` | `dc_sf_pex` | `31a6deacd3ba9222` |
| `loop_sf_pex` | `loop_sf_pex` | `7a10d45563fc768c` |
| `tran_sf_pex` | `tran_sf_pex` | `ff14dcd4ece4848e` |
| `swing_sf_pex` | `swing_sf_pex` | `06ef44d4ff7a731b` |
| `slew_sf_pex` | `slew_sf_pex` | `246d8cde91c2d08e` |
| `noise_sf_pex` | `noise_sf_pex` | `8c4adef943f7c998` |
| `cmfb_sf_pex` | `cmfb_sf_pex` | `1bc0eadf143f5532` |
| `ac_fs_pex` | `ac_fs_pex` | `490b725345d28ef7` |
| `dc_fs_pex` | `dc_fs_pex` | `cb53460c204aded1` |
| `loop_fs_pex` | `loop_fs_pex` | `bc46269eef8cd098` |
| `tran_fs_pex` | `tran_fs_pex` | `39233dc228c90d32` |
| `swing_fs_pex` | `swing_fs_pex` | `1a49c85699d18bea` |
| `slew_fs_pex` | `slew_fs_pex` | `88199da7fadaa06e` |
| `noise_fs_pex` | `noise_fs_pex` | `b693b8fda91883ff` |
| `cmfb_fs_pex` | `cmfb_fs_pex` | `9028b6bf8f8e68dc` |

</details>
