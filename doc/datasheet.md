# Selra datasheet

## 1. Description

Selra is a 10-bit, 250 kS/s non-binary cyclic ADC for column-parallel image-sensor readout on SKY130
(1.8 V devices). One flip-around MDAC of gain beta = 1 + Cs/Cf = 1.833 resolves one decision a 4 MHz
cycle, and a foreground radix estimation finds the effective beta at power-up and on request. The MDAC
core is drawn; every figure below names the run that made it and whether it comes from the extracted core
or from schematics alone. No figure comes from the real-number model, which is not built yet.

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
| six levels from the two-point line, LSB | 0.18 | 0.12 | 0.16 | 0.34 | 0.59 | 2 | conv | extracted |
| beta estimated | 1.8438 | 1.8415 | 1.8448 | 1.8452 | 1.8463 | | conv | extracted |
| beta_eff of one step | 1.8443 | 1.8427 | 1.8450 | 1.8461 | 1.8475 | | mdac_step | extracted |
| power, mW | 0.223 | 0.171 | 0.278 | 0.253 | 0.303 | 0.6 at tt | conv | extracted |
| OTA DC gain, least over +-0.35 V, dB | 63.1 | 62.7 | 58.7 | 64.1 | 61.5 | 55 | ota_dc | extracted |
| MDAC loop phase margin, worst state, deg | 82.2 | 81.2 | 81.8 | 82.2 | 82.5 | 60 | mdac_loop | extracted |
| CMFB loop phase margin, worst state, deg | 86.2 | 83.8 | 87.8 | 87.7 | 87.8 | 45 | mdac_loop | extracted |
| slewing of the largest step, ns | 9.8 | 14.2 | 5.3 | 8.7 | 6.7 | 40 | mdac_step | extracted |
| time constant of the linear tail, ns | 7.8 | 9.5 | 7.2 | 6.1 | 6.7 | 12 | mdac_step | extracted |
| output common-mode spread over the steps, mV | 1.84 | 1.28 | 2.13 | 2.21 | 2.28 | 5 | mdac_step | extracted |
| largest residual of the step's line, mV | 0.224 | 0.254 | 0.218 | 0.296 | 0.222 | 0.34 | mdac_step | extracted |
| falling-edge controls ahead of phi2e, ns | 4.53 | 6.63 | 3.75 | 3.24 | 3.35 | 1 | clk_timing | schematic |
| bias start-up, 10 ns ramp, us | 0.69 | 0.70 | 0.83 | 0.71 | 0.68 | 5 | bias_startup | schematic |

Every conversion at +0.75 V read 1023 and every one at -0.75 V read 0, with the over-range flag, and the
level converted next landed on the line (conv). Under 10 fixed-seed mismatch samples at tt, beta_eff lies
between 1.8429 and 1.8451 and the MDAC offset has a sigma of 6.4 mV (mdac_step, extracted); the
comparator's offset sigma is 4.19 mV over 20 samples (comp_offset, schematic); together, mean plus three
sigma, 23.3 mV against the 32 mV that half the redundancy allows. Power at tt by block: OTA 128 uW, bias
49 uW, comparator about 38 uW, clock generator 8 uW and switch drivers 2 uW (block benches, schematic).

## 6. Layout

The MDAC core (selra_mdac with selra_ota inside) is drawn in Magic Tcl from the kit's device generators:
22 MIM units and 2 inner dummies common-centroid in a ring of 24 dummies, each side's Cs and Cf
interleaved, the X nets on the MIM top plates, and the OTA's input pair split four ways in an A B B A row.
It measures 72.9 x 168.0 um (12,248 um2, 0.0122 mm2), against the 0.02 mm2 budget; the width fits a
column slot of 80 um (one converter for eight pixel columns of 10 um). The OTA alone is 53.9 x 70.7 um.
DRC (KLayout and Magic's full rules) reports no error and LVS matches (signoff/selra_ota.toml,
signoff/selra_mdac.toml).

![MDAC core layout](selra_mdac_layout.png)
