# Selra datasheet

## 1. Description

Selra is a 10-bit, 250 kS/s non-binary cyclic ADC for column-parallel image-sensor readout on SKY130
(1.8 V devices). One flip-around MDAC of gain beta = 1 + Cs/Cf = 1.833 resolves one decision a 4 MHz
cycle, and a foreground radix estimation finds the effective beta at power-up and on request. The MDAC
core is drawn; every figure below names the run that made it and whether it comes from the extracted core,
from schematics alone or from the real-number model, whose parameters are measured on the extracted core.

## 2. Pins

The analog top selra_adc has the pins below.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | one rail for analog and kit cells, 1.71 to 1.89 V |
| vinp, vinn | in | differential input, +-0.70 V around vcm |
| vcm, vrefp, vrefn | in | references 0.85, 1.20 and 0.50 V, decoupled inside |
| clk | in | 4 MHz conversion clock |
| pd | in | bias power-down, high for off |
| run1, samp1, step1, cal1 | in | controller registers on the rising edge: phi1 side runs, sample cycle, step cycle, cal mode |
| run2, step2, rst2, d2 | in | controller registers on the falling edge: phi2 side and strobe run, step cycle, reset in phi2, decision for this phi2 |
| q, qb | out | the comparator's latched decision (q high: residue positive) |

The controller selra_ctrl has the pins below. run2, step2, rst2 and d2 are registers clocked on the falling
edge of clk; every other output is a register clocked on the rising edge. rst_n is asynchronous and active
low. It sets every control to 0 except rst2, which it sets to 1, so the phases are stopped during reset.

| pin | direction | description |
|---|---|---|
| clk | in | 4 MHz clock |
| rst_n | in | reset, active low |
| cal | in | requests an estimation, served at the end of the conversion under way |
| conv | in | conversions run back to back while conv and ready are high |
| q | in | comparator decision, taken on the falling edge into d2 |
| run1 | out | phases may run in this cycle (phi1 side of the clock generator); low during a search and while the weights are derived |
| samp1, step1 | out | this cycle is the sample cycle (cycle 0) or a step cycle (cycles 1 to 14) |
| cal1 | out | cal mode: the bottom plates sample vcm |
| run2 | out | phi2 side and comparator strobe may run; falls half a cycle before run1 at a stop and rises half a cycle after it at a resume |
| step2, rst2 | out | this cycle's phi2 multiplies (cycles 1 to 14) or resets X and the outputs (cycle 15 and waiting) |
| d2 | out | decision for this cycle's phi2: q taken at the falling edge, or in cycle 1 of a cal conversion the forced value (1: conversion A, 0: B) |
| value[11:0], code[9:0], ovr | out | result of each conversion outside cal mode |
| valid | out | one-clock pulse at the edge that ends cycle 15 of such a conversion |
| beta[16:0] | out | beta in use x 2^16 (11/6 until the first estimation ends) |
| ready | out | weights loaded and no estimation under way |
| cal_err | out | the last estimation failed; the designed 11/6 is in use and ready stays high |
| busy | out | an estimation is under way |

The controller's parameters are listed below.

| parameter | default | meaning |
|---|---|---|
| WAIT_CYCLES | 24 | start-up wait, twice the worst bias and common-mode settling |
| RESUME_CYCLES | 4 | cycles with the MDAC in reset after each stop of the phases |
| WARM | 1 | forced conversions in cal mode before the pairs, codes dropped |
| M | 8 | forced pairs summed into S_n (1 to 64) |
| N_EST | 5 | estimations before cal_err is raised |
| BETA_DEF | 120149 | designed beta, 11/6 x 2^16 |
| CAL_AT_RESET | 1 | 0: load BETA_DEF's weights after the start-up wait without estimating; a cal request made earlier is served once they are loaded |

## 3. Operating conditions

The converter is specified over the conditions below.

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -20 to 85 C |
| clock | 4 MHz, 16 cycles a conversion: 250 kS/s |
| input full scale | 1.4 Vpp differential around vcm |
| references | vcm 0.85 V, vrefp 1.20 V, vrefn 0.50 V (Vref = 0.70 V) |

## 4. Timing

A cycle starts at the clock's rising edge. The comparator decides at that edge, at least 10 ns before phi2
ends; phi2 ends Td after the edge (12.0 ns at ff_cold to 22.8 ns at ss_cold), phi1 follows the
non-overlap gap and ends a few ns after the falling edge, and the early phases fall 1.2 to 2.4 ns before
the late ones. phi2 starts about 3 ns after the falling edge, once phi1 has fallen.

The controller times every control against these phases. run1, samp1, step1 and cal1 change at the rising
edge, at least 12 ns before phi1 starts. run2, step2, rst2 and d2 change at the falling edge and must
settle before phi2e rises; the margin is at least 3.2 ns at every corner (clk_timing, with kit flip-flops
as the controller's registers). Each control then holds for a whole period across the phase it gates. d2
is q taken at the falling edge, or the forced value in cycle 1 of a cal conversion, and both the DAC and
the decoder use it: D_k (k = 1 to 15) is d2 of cycle k. At a stop of the phases, run2 falls at the
falling edge of cycle 15 (or of the last start-up wait cycle) and run1 at the next rising edge, so the
phases stop after phi1 of cycle 15, which clears the MDAC. At a resume run1 rises first and run2 follows
at the next falling edge.

An estimation makes WARM conversions and M pairs in cal mode (16 cycles each) and then searches for the
root of e(beta) = sum_n S_n beta^(15 - n) in 1.5 to 2.0 with the analog phases stopped (88 cycles). An
estimate counts when its bracket held and 1.70 <= beta <= 1.95; beta is accepted when two successive
estimates count and agree within 2^-10, and their mean is used. Otherwise the estimation repeats, up to
N_EST in all, and then cal_err is raised. The weights (beta - 1) beta^-n are derived in 37 cycles with the
phases stopped. The table below gives the clock counts from reset release to ready.

| sequence | clocks | time at 4 MHz |
|---|---|---|
| defaults (WARM 1, M 8), two agreeing estimations | 785 | 196 us |
| conv bench (WARM 0, M 1), two agreeing estimations | 305 | 76 us |
| CAL_AT_RESET = 0 | 61 | 15 us |

## 5. Electrical characteristics

The table below gives each figure with its run and its source.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | run | source |
|---|---|---|---|---|---|---|---|---|
| SNDR, -1 dBFS sine, 10-bit code, dB | 57.36 | 57.97 | 56.49 | 57.63 | 56.59 | 56 | model | model |
| THD, dB | -79.8 | -81.3 | -80.4 | -81.3 | -80.3 | | model | model |
| INL, endpoint line, LSB | 0.18 | 0.13 | 0.13 | 0.19 | 0.19 | 1 (10 samples at tt: 0.23) | model | model |
| input-referred noise, estimate from .noise, uV | 448 | 394 | 542 | 432 | 525 | | model | model |
| beta, model (conv's sequence) | 1.8458 | 1.8433 | 1.8465 | 1.8478 | 1.8487 | | model | model |
| model's beta against conv's, % | 0.066 | 0.075 | 0.048 | 0.079 | 0.085 | 0.2 | model, conv | model, extracted |
| six levels from the two-point line, LSB | 0.19 | 0.16 | 0.28 | 0.16 | 0.31 | 2 | conv | extracted |
| beta estimated | 1.8446 | 1.8419 | 1.8456 | 1.8464 | 1.8471 | | conv | extracted |
| beta_eff of one step | 1.8449 | 1.8430 | 1.8456 | 1.8472 | 1.8484 | | mdac_step | extracted |
| power, mW | 0.222 | 0.170 | 0.277 | 0.252 | 0.303 | 0.6 at tt | conv | extracted |
| OTA DC gain, least over +-0.35 V, dB | 65.3 | 64.9 | 60.6 | 66.4 | 63.8 | 55 | ota_dc | extracted |
| MDAC loop phase margin, worst state, deg | 82.9 | 81.8 | 82.2 | 82.8 | 83.1 | 60 | mdac_loop | extracted |
| CMFB loop phase margin, worst state, deg | 88.7 | 87.1 | 90.2 | 89.0 | 89.3 | 45 | mdac_loop | extracted |
| slewing of the largest step, ns | 7.4 | 9.2 | 4.8 | 6.6 | 4.4 | 40 | mdac_step | extracted |
| time constant of the linear tail, ns | 9.4 | 11.4 | 8.4 | 7.3 | 8.0 | 12 | mdac_step | extracted |
| output common-mode spread over the steps, mV | 1.85 | 1.32 | 2.02 | 2.23 | 2.32 | 5 | mdac_step | extracted |
| largest residual of the step's line, mV | 0.210 | 0.233 | 0.203 | 0.252 | 0.199 | 0.34 | mdac_step | extracted |
| falling-edge controls ahead of phi2e, ns | 4.53 | 6.63 | 3.75 | 3.24 | 3.35 | 1 | clk_timing | schematic |
| bias start-up, 10 ns ramp, us | 0.57 | 0.60 | 0.69 | 0.59 | 0.55 | 5 | bias_startup | schematic |

The model's figures come from the real-number model (model/) on parameters that its bench measured on
the extracted core at the same corner (model bench); its noise is an estimate from .noise, because ngspice
has no periodic noise analysis.

Every conversion at +0.75 V read 1023 and every one at -0.75 V read 0, with the over-range flag, and the
level converted next landed on the line (conv). Under 10 fixed-seed mismatch samples at tt, beta_eff lies
between 1.8440 and 1.8454 and the MDAC offset has a sigma of 5.05 mV and a mean of -2.39 mV (mdac_step, extracted); the
comparator's offset sigma is 4.19 mV over 20 samples (comp_offset, schematic); together, mean plus three
sigma, 23.0 mV against the 32 mV that half the redundancy allows. Power at tt by block: OTA 128 uW, bias
49 uW, comparator about 38 uW, clock generator 8 uW and switch drivers 2 uW (block benches, schematic).

## 6. Layout

The MDAC core (selra_mdac with selra_ota inside) is drawn in Magic Tcl from the kit's device generators:
22 MIM units and 2 inner dummies common-centroid in a ring of 24 dummies, each side's Cs and Cf
interleaved, the X nets on the MIM top plates, and the OTA's input pair split four ways in an A B B A row.
It measures 72.9 x 180.9 um (13,188 um2, 0.0132 mm2, with two 135 fF MIM output loads), against the 0.02 mm2 budget; the width fits a
column slot of 80 um (one converter for eight pixel columns of 10 um). The OTA alone is 53.9 x 70.7 um.
DRC (KLayout and Magic's full rules) reports no error and LVS matches (signoff/selra_ota.toml,
signoff/selra_mdac.toml).

![MDAC core layout](selra_mdac_layout.png)
