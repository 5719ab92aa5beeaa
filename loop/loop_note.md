# The loop: system note

Written by `loop/loop_size.tcl` from the reference loop (`loop/loop_model.tcl`) and the
kit's MIM model; every number below is in `loop/loop_sizes.csv`, which every later script
reads by name. The milestone's decision on each row of the specification, with its hand
analysis, is in `spec/spec.tcl`.

## Topology

A single-bit, second-order, fully differential switched-capacitor loop: two delaying
integrators (both sample in phi1 and integrate in phi2), so each OTA has a whole phase
to settle and the comparator reads x2 while it is held in phi1.

    x1[n+1] = x1[n] + b1 (u[n] - v[n] vref) - g x2[n]
    x2[n+1] = x2[n] + c2 x1[n] - a2 v[n] vref
    v[n]    = sign(x2[n])

- The first integrator's capacitor Cs1 samples the input in phi1 and is switched to the
  reference in phi2 (one capacitor for input and DAC: one kT/C instead of two, and the
  full scale is exactly the reference). The references are VDD and VSS, so full scale is
  a differential input of +-3.3 V, ratiometric with a bridge excited from VDD.
- The second integrator has a sampling capacitor Cs2 and a DAC capacitor Cd2; with
  a2 = 2 b1 c2 / (1 - g c2) the loop's NTF is the FIR `1 - 2 z^-1 + (1 + g c2) z^-2`.
- The resonator g feeds -x2 back into the first integrator and moves the NTF's zeros
  from DC to +-sqrt(g c2) rad, the optimum +-pi/(OSR sqrt 3) for order 2. g c2 is
  0.00085 (optimum 0.000804).

## Scaling and coefficients

States scale linearly with b1 (x1) and b1 c2 (x2) while the NTF stays the same, so one
sweep of the normalised loop sets both: up to the design amplitude (its peak) x1 may reach
+-1.0 V differential, two thirds of a swing over which a folded cascode at 3.3 V keeps
every device saturated, and x2, which only carries its sign to the comparator, +-0.5 V.
b1 is 1/(2m) so that Cd2/Cs2 = 2 b1 comes out in whole units.

| name | value | why |
|---|---|---|
| `b1` | 0.1 | first integrator gain cs1/ci1 |
| `c2` | 0.357143 | second integrator gain on x1, cs2/ci2 |
| `a2` | 0.0714286 | second integrator DAC gain cd2/ci2 |
| `g` | 0.00238095 | resonator gain cg/ci1 |
| `gc2` | 0.00085034 | g c2: NTF zeros at +-atan(sqrt(g c2)) rad (optimum 0.0008036) |
| `amp_design` | -6 dBFS | design amplitude: the normalised loop's peak, where the states and the budget were set |
| `x1_max` | 0.8911 V | largest |x1| up to the design amplitude (differential) |
| `x2_max` | 0.4821 V | largest |x2| up to the design amplitude (differential) |
| `gain_swing` | 1.15 V | the OTA gain row holds over +- this differential output: the states' maximum + 25 % |
| `amp_peak` | -5 dBFS | amplitude of the peak SQNR |
| `amp_msa` | -1.5 dBFS | largest amplitude within 6 dB of the peak SQNR (beyond it the loop overloads) |
| `sqnr_peak` | 73.53 dB | ideal loop with these capacitors, peak SQNR (mean of three neighbouring amplitudes around -5 dBFS) |
| `dr_ideal` | 81.99 dB | ideal loop: dynamic range from the amplitude sweep (slope-1 fit) |

![SQNR against amplitude](plots/sqnr_amp.svg)

![State histograms at the design amplitude](plots/states_hist.svg)

## Capacitors

Every capacitor is a whole number of one unit cap_cmim square, so ratios are set by
counts and the common-centroid layout can interleave them.

| name | units | value | why |
|---|---|---|---|
| `cs1` | 7 | 172.5 fF | first integrator: shared input and DAC capacitor (kT/C share of the budget at the noise corner) |
| `ci1` | 70 | 1.725 pF | first integrator: integrating capacitor, cs1/b1 |
| `ca` | 1 | 24.64 fF | resonator T network: input capacitor (x2 side) |
| `cb` | 1 | 24.64 fF | resonator T network: output capacitor (summing-node side) |
| `cc` | 4 | 98.56 fF | resonator T network: middle node to the common mode |
| `cg` | - | 4.107 fF | resonator: effective transfer capacitance ca cb/(ca + cb + cc) |
| `cgl` | - | 20.53 fF | resonator: its load on the summing node in phi2, cb (ca + cc)/(ca + cb + cc) |
| `cs2` | 5 | 123.2 fF | second integrator: sampling capacitor |
| `cd2` | 1 | 24.64 fF | second integrator: DAC capacitor, 2 b1 cs2 |
| `ci2` | 14 | 345 fF | second integrator: integrating capacitor, cs2/c2 |

The unit: 24.64 fF, a 4 um square (unit capacitor (typical): area 1.5E-15 F/um2, perimeter 40E-18 F/um).

**The resonator ratio.** g = 0.00238 would need a capacitor of
4.107 fF, far below any MIM square that matches. A capacitive T network of
units does it: ca (one unit) samples -x2 in phi1 onto a middle node that is reset to the
common mode, cc (4 units) holds the middle node, and cb (one unit) passes the charge to
the summing node in phi2; the charge transferred is x2 ca cb/(ca + cb + cc), so
cg = cu/(4 + 2) = 4.107 fF. The middle node's own bottom-plate parasitic adds to cc;
a 20 % error in g moves the zeros by 10 % and costs under 0.3 dB of SQNR.

## Clock plan

Cycle n starts at t0 = n T. phi1 is high on [t0, t0 + T/2 - t_nov], phi2 on
[t0 + T/2, t0 + T - t_nov]; phi1e and phi2e fall t_early earlier (bottom-plate
sampling). The comparator strobes as phi1 falls and must decide before phi2's DAC
switches close.

| name | value | why |
|---|---|---|
| `t_period` | 781.2 ns | clock period |
| `t_nov` | 10 ns | non-overlap between phi1 and phi2 (the clock generator's minimum) |
| `t_early` | 5 ns | phi1e and phi2e fall this much before phi1 and phi2 |
| `t_dec_max` | 29.53 ns | comparator: strobe (phi1 falling) to decision, at most |
| `t_settle` | 361.1 ns | time an OTA has to settle in phi2 |

## What the loop asks of the OTA and the comparator

| name | value | why |
|---|---|---|
| `cp_in` | 92.73 fF | OTA input capacitance per side (the present input pair, from the tables) |
| `c_cmp` | 20 fF | comparator input capacitance per side (estimate, until the comparator's bench measures it) |
| `beta1` | 0.8579 | OTA1 feedback factor in phi2 |
| `cl1_phi2` | 245.1 fF | OTA1 load per side in phi2 (integrating) |
| `cl1_phi1` | 211.2 fF | OTA1 load per side in phi1 (holding, sampled by the next branch) |
| `step1_max` | 0.4959 V | largest differential step at OTA1's output in one phase |
| `gbw1_min` | 3.549 MHz | OTA1 unity-gain frequency with its larger load: 0.1 % in t_settle |
| `gm1_min` | 5.466 uS | OTA1 input transconductance for that (per input device) |
| `sr1_min` | 4.12 V/us | OTA1 differential slew rate: the largest step in a third of t_settle |
| `islew1_min` | 0.505 uA | OTA1 current each output must source or sink for that slew |
| `beta2` | 0.5891 | OTA2 feedback factor in phi2 |
| `cl2_phi2` | 161.7 fF | OTA2 load per side in phi2 (integrating) |
| `cl2_phi1` | 117.7 fF | OTA2 load per side in phi1 (holding, sampled by the next branch) |
| `step2_max` | 0.3783 V | largest differential step at OTA2's output in one phase |
| `gbw2_min` | 5.168 MHz | OTA2 unity-gain frequency with its larger load: 0.1 % in t_settle |
| `gm2_min` | 5.251 uS | OTA2 input transconductance for that (per input device) |
| `sr2_min` | 3.143 V/us | OTA2 differential slew rate: the largest step in a third of t_settle |
| `islew2_min` | 0.2542 uA | OTA2 current each output must source or sink for that slew |
| `gain_swing` | 1.15 V | the OTA gain row holds over +- this differential output: the states' maximum + 25 % |
| `gain_loop_min` | 40 dB | lowest OTA gain over the swing tried that keeps THD at -6 dBFS 3 dB below the THD row |
| `ota_noise_max` | 41.99 uVrms | OTA1 input-referred noise 20 Hz..10 kHz the budget allows (1/f share) |
| `cmp_vos_max` | 0.241 V | comparator offset (referred to x2) that costs under 1 dB of SQNR: the largest tried, up to half of x2_max |
| `t_dec_max` | 29.53 ns | comparator: strobe (phi1 falling) to decision, at most |

**The gain the loop needs.** Both OTAs with an incremental gain that falls over the swing
(12 dB above its minimum at zero output, the minimum at +-1.15 V), THD at -6 dBFS
from 2^18-point records:

| minimum gain over the swing | THD at -6 dBFS | SNDR |
|---|---|---|
| ideal | -84.7 dBc | 73.1 dB |
| 70 dB | -83.7 dBc | 73.1 dB |
| 60 dB | -85.4 dBc | 73.2 dB |
| 50 dB | -86.0 dBc | 73.4 dB |
| 40 dB | -84.2 dBc | 73.1 dB |
| 34 dB | -82.5 dBc | 73.1 dB |
| 28 dB | -80.9 dBc | 72.4 dB |

The states use two thirds of the swing, so the gain's curvature barely reaches the
signal: the THD stays at the ideal loop's own (its harmonics are the single-bit
quantizer's), 3 dB or more below the -80 dBc row, down to 40 dB.

The OTA's gain is the minimum incremental gain over +-1.15 V differential (the row
ota_gain). With these loads an OTA input device needs only
5.466 uS of gm: at gm/ID 15 that is 0.3644 uA a device, so the OTA's current is set by its noise
and slew, not by its bandwidth; the analog current goal for the whole modulator is 40 uA.

## Noise budget

Input-referred, in the 10 kHz band, differential; full scale is a sine of amplitude
vref (5.44 V^2). The design aims 3 dB above the peak-SNDR row and 4 dB above
the DR row; the thermal and 1/f noise may take what quantization leaves.

| source | power (V^2) | rms | dB below full scale | basis |
|---|---|---|---|---|
| quantization at the peak amplitude | 6.19e-08 | 248.8 uVrms | 79.4 | ideal loop |
| quantization at small amplitudes | 3.57e-08 | 189 uVrms | 81.8 | ideal loop, sets the ideal DR |
| kT/C of Cs1 (both phases, both sides) | 1.99e-09 | 44.62 uVrms | 94.4 | 4kT/(0.9 Cs1 OSR) at 358 K |
| kT/C of the second integrator | 2.46e-10 | 15.69 uVrms | 103.4 | referred through the first integrator (first-order shaped) |
| resonator T network reset | 1.19e-11 | 3.442 uVrms | 116.6 | kT/C of its middle node through cb/cs1 |
| OTA1 1/f (allowance) | 2.21e-09 | 46.98 uVrms | 93.9 | the OTA's issue: at most 42 uVrms input-referred in band |
| OTA1 thermal (allowance) | 1.1e-09 | 33.23 uVrms | 96.9 | sampled OTA noise, in band |
| comparator, OTA2 | 0 | 0 uVrms | - | shaped by both integrators: negligible |

| total | value | why |
|---|---|---|
| `noise_thermal_total` | 74.57 uVrms | thermal and 1/f noise in band, input-referred (budget) |
| `sndr_peak_est` | 73.22 dB | budget: peak SNDR with every allowance used |
| `dr_est` | 81.34 dB | budget: DR with every allowance used |
