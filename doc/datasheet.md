# Selra datasheet

## 1. Description

Selra is a 10-bit, 250 kS/s non-binary cyclic analog-to-digital converter for the column-parallel readout
of an image sensor, built on SKY130 with 1.8 V devices only. One fully differential flip-around MDAC of
gain beta = 1 + Cs/Cf = 1.833 resolves one decision in each cycle of a 4 MHz clock. Because beta is below
2, a decision error of up to 64 mV leaves the next residue in range, so comparator and OTA offsets do not
bend the code. A foreground radix estimation finds the effective beta at power-up and on request, and the
decoder weights each decision with it. Neither matched capacitors nor a high-gain OTA set the linearity.
The technique is that of "Experimental Implementation of Non-binary Cyclic ADCs with Radix Value
Estimation Algorithm" (sections 2 to 4).

The IP consists of hand-written SPICE subcircuits on the SKY130 kit and one synthesisable SystemVerilog
controller. The MDAC core (selra_mdac with selra_ota inside) is drawn, and every other analog block is a
schematic. Each figure below names the run that made it and its source, which is the extracted MDAC core,
schematics alone, or the real-number model whose parameters are measured on the extracted core.

## 2. Block diagram

The converter is built from the blocks below. The controller drives every switch control from its own
registers on both clock edges, so the analog netlist holds no latch but the comparator's.

```
 vinp, vinn --> [selra_mdac: 2 x (Cs 5 + Cf 6 MIM units), selra_tg switches, selra_ota, selra_cmfb] --> outp, outn
 vcm, vrefp, vrefn (decoupled in selra_adc) --^        ^ switch gates                                  |
                                                        |                                               v
 clk 4 MHz --> selra_clkgen --phi1, phi1e, phi2, phi2e--> selra_swdrv (kit gates)    selra_comp (preamp, StrongARM, SR latch)
                 ^      |                                 ^                                ^                  |
                 |      +------ strobe (rising edge) -----|--------------------------------+                  | q
                 |                                        |                                                   |
            run1, run2       samp1 step1 cal1 (rising edge), step2 rst2 d2 (falling edge)                     |
                 |                                        |                                                   |
              rtl/selra_ctrl.sv: registers on both clock edges, selra_est (engine), selra_dec (decoder) <-----+
                                 --> value[11:0], code[9:0], ovr, valid, beta[16:0], ready, cal_err, busy

 selra_bias (beta multiplier, start-up, cascoded mirrors) --> vbn vbnc vbp vbpc vbref vbcmp (OTA, CMFB, comparator)
```

Each analog block is one subcircuit in cells/, with the ports and function listed in the table below.

| block | ports, in order | function |
|---|---|---|
| selra_bias | vdd vss pd vbn vbnc vbp vbpc vbref vbcmp | Constant-gm bias with start-up, power-down and cascoded mirrors, drawing 27 uA at tt. |
| selra_ota | vdd vss inp inn outp outn cmfb vbn vbnc vbp vbpc | Folded-cascode OTA with a degenerated low-Vt input pair, drawing 71 uA at tt. |
| selra_cmfb | vdd vss outp outn vcm vbref cmfb phi1 phi1b phi2 phi2b | Switched-capacitor common-mode feedback on MIM capacitors, refreshed in every phase. |
| selra_tg | a b en enb vdd vss (parameters wn, wp) | Low-Vt transmission gate, sized by its instance. |
| selra_caps | xp cfbp cstp csbp xn cfbn cstn csbn | Capacitor array of 22 separate 50 fF MIM units, six for Cf and five for Cs on each side. |
| selra_mdac | vdd vss vinp vinn vcm vrefp vrefn outp outn vbn vbnc vbp vbpc vbref, the 18 switch gates, phi1 phi1b phi2 phi2b fbp fbn | Flip-around MDAC core with the OTA, the CMFB, the switches, the array and two 135 fF output loads. |
| selra_comp | vdd vss inp inn clk vbcmp q qb | Preamplified StrongARM comparator with a NOR set-reset latch. It decides on the rising edge of clk, resets while clk is low and holds q (high when inp is above inn) until the next decision. |
| selra_clkgen | vdd vss clk run1 run2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe strobeb | Non-overlapping two-phase clock from kit gates and RC delays, with early phases and the comparator strobe. |
| selra_swdrv | vdd vss phi1 phi1e phi2 phi2b phi2e samp1 step1 cal1 step2 rst2 d2, the 18 switch gates | Phase gating of the retimed controls and reference select, in kit gates. |
| selra_adc | the pins of section 3.1 | Analog top that joins the blocks above. |

## 3. Pins

### 3.1 Analog top selra_adc

The analog top has the pins below.

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | One rail for analog and kit cells, 1.71 to 1.89 V. |
| vinp, vinn | in | Differential input, +-0.70 V around vcm. |
| vcm, vrefp, vrefn | in | References at 0.85, 1.20 and 0.50 V, decoupled inside. |
| clk | in | 4 MHz conversion clock. |
| pd | in | Bias power-down, high for off. |
| run1 | in | Lets the phi1 side of the clock generator run in this cycle. |
| samp1, step1 | in | Mark the sample cycle and the step cycles. |
| cal1 | in | Cal mode, in which the bottom plates sample vcm in place of the input. |
| run2 | in | Lets the phi2 side and the comparator strobe run. |
| step2 | in | Makes this cycle's phi2 a multiply step. |
| rst2 | in | Resets X and the outputs in this cycle's phi2. |
| d2 | in | Decision that selects the reference in this cycle's phi2. |
| q, qb | out | The comparator's latched decision, q high for a positive residue. |

run1, samp1, step1 and cal1 come from controller registers clocked on the rising edge of clk. run2, step2,
rst2 and d2 come from registers clocked on the falling edge.

### 3.2 Controller selra_ctrl

The controller has the pins below. run2, step2, rst2 and d2 are registers clocked on the falling edge of
clk, and every other output is a register clocked on the rising edge. rst_n is asynchronous and active
low. It sets every control to 0 except rst2, which it sets to 1, so the phases are stopped during reset.

| pin | direction | description |
|---|---|---|
| clk | in | 4 MHz clock. |
| rst_n | in | Reset, active low. |
| cal | in | Requests an estimation, which is served at the end of the conversion under way. |
| conv | in | Conversions run back to back while conv and ready are high. |
| q | in | Comparator decision, taken into d2 on the falling edge. |
| run1 | out | The phases may run in this cycle. It is low during a search and while the weights are derived. |
| samp1, step1 | out | This cycle is the sample cycle (cycle 0) or a step cycle (cycles 1 to 14). |
| cal1 | out | Cal mode, in which the bottom plates sample vcm. |
| run2 | out | The phi2 side and the strobe may run. It falls half a cycle before run1 at a stop and rises half a cycle after it at a resume. |
| step2, rst2 | out | This cycle's phi2 multiplies (cycles 1 to 14) or resets X and the outputs (cycle 15 and while waiting). |
| d2 | out | Decision for this cycle's phi2, either q taken at the falling edge or, in cycle 1 of a cal conversion, the forced value (1 in conversion A, 0 in B). |
| value[11:0], code[9:0], ovr | out | Result of each conversion outside cal mode, with the over-range flag. |
| valid | out | One-clock pulse after the edge that ends cycle 15 of such a conversion. |
| beta[16:0] | out | The beta in use times 2^16, 11/6 until the first estimation ends. |
| ready | out | The weights are loaded and no estimation is under way. |
| cal_err | out | The last estimation failed. The designed 11/6 is then in use and ready stays high. |
| busy | out | An estimation is under way. |

### 3.3 Controller parameters

The controller's parameters are listed below.

| parameter | default | meaning |
|---|---|---|
| WAIT_CYCLES | 24 | Start-up wait, twice the worst bias and common-mode settling. |
| RESUME_CYCLES | 4 | Cycles with the MDAC in reset after each stop of the phases. |
| WARM | 1 | Forced conversions in cal mode before the pairs, whose codes are dropped. |
| M | 8 | Forced pairs summed into S_n (1 to 64). |
| N_EST | 5 | Estimations before cal_err is raised. |
| BETA_DEF | 120149 | Designed beta, 11/6 x 2^16. |
| CAL_AT_RESET | 1 | With 0, BETA_DEF's weights are loaded after the start-up wait without an estimation, and a cal request made earlier is served once they are loaded. |

## 4. Operating conditions

The converter is specified over the conditions below.

| quantity | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -20 to 85 C |
| clock | 4 MHz, 16 cycles a conversion (250 kS/s) |
| input full scale | 1.4 Vpp differential around vcm, from a 1 kohm source on each side |
| references | vcm 0.85 V, vrefp 1.20 V, vrefn 0.50 V (Vref = 0.70 V), each from 50 ohm |

## 5. Timing

### 5.1 Conversion

A conversion takes 16 cycles of 250 ns, each with a phi1 and then a phi2, and the residue is held on Cf
from cycle 0's phi2 to cycle 15. The table below gives what each cycle does.

| cycle | phi1 | phi2 | decision |
|---|---|---|---|
| 0 (sample) | X to vcm, the bottom plates of Cs and Cf to the input, the outputs reset | Cs and Cf flip onto the outputs, so Y = Vin | - |
| 1 to 14 (steps) | Cs tracks the output Y, its top plate on vcm | Cs onto X with its bottom plate on vrefp or vrefn by D_k, so Y' = beta Y - (beta - 1) D_k Vref | D_k, d2 of cycle k |
| 15 (reset) | the outputs, X and Cf are cleared | the same | D_15, d2 of cycle 15 |

The input is sampled when cycle 0's phi1 ends, a few ns after the falling clock edge. The decoder
accumulates each decision as it arrives, and value, code and ovr are registered at the rising edge that
ends cycle 15, which is 16 clocks (4 us) after the edge that starts the sample cycle and about 15.5 clocks
after the sampling instant. valid is high for the clock that follows. While conv is high the next
conversion starts with that same edge, so conversions run back to back at 250 kS/s.

### 5.2 Phases and controls

A cycle starts at the rising clock edge, where the comparator's strobe rises and the comparator decides.
phi2 ends Td after that edge (12.0 ns at ff_cold, 16.1 ns at tt and 22.8 ns at ss_cold), so the decision
leads the end of the amplify phase by at least 10.7 ns. phi1 starts one non-overlap gap later and ends a
few ns after the falling edge. phi2 starts about 3 ns after the falling edge, once phi1 has fallen. The
early phases (phi1e, phi2e) drive the X-side switches and fall 1.2 ns (ff_cold) to 2.4 ns (ss_cold)
before the late ones, so that the X side opens before the driven plates. These figures come from
clk_timing (schematic) at each corner.

The controller times every control against these phases. run1, samp1, step1 and cal1 change at the rising
edge, at least 12 ns before phi1 starts. run2, step2, rst2 and d2 change at the falling edge and must
settle before phi2e rises, with a margin of at least 3.24 ns at every corner (clk_timing, with kit
flip-flops as the controller's registers). Each control then holds for a whole period across the phase it
gates. At a stop of the phases, run2 falls at the falling edge of cycle 15 (or of the last start-up wait
cycle) and run1 at the next rising edge, so the phases stop after phi1 of cycle 15, which clears the MDAC.
At a resume run1 rises first and run2 follows at the next falling edge.

### 5.3 Radix estimation

After reset is released the controller waits WAIT_CYCLES with the MDAC in reset. An estimation then makes
WARM conversions and M pairs in cal mode (16 cycles each). Conversion A of a pair forces D_1 = +1 and
conversion B forces D_1 = -1. The engine stops the analog phases and searches for the rising root of
e(beta) = sum_n S_n beta^(15 - n), where S_n sums the difference of the two codes' decisions over the
pairs. It halves the window from 1.700012 to 1.949951 (the points of its 2^-14 grid nearest inside 1.70 to
1.95) twelve times and returns the centre of the last step of 2^-14, which lies within 2^-15 of a root in
that step. A window end that no halving moved is evaluated last, and without a rising crossing in the
window the estimate does not count. The search takes 171 cycles (185 when a window end is evaluated).
beta is accepted when two successive estimates count and agree within 2^-10, and their mean is used.
Otherwise the estimation is repeated, up to N_EST in all, and then cal_err is raised. The phases resume
for RESUME_CYCLES before each further estimation. The weights (beta - 1) beta^-n are derived in 56 cycles
with the phases stopped, and the first conversion samples 4 cycles after ready rises.

The table below gives the clocks from reset release to ready. With two agreeing estimations they are
24 + 2 x 16 (WARM + 2M) + 171 + 4 + 171 + 56, which tests/rtl tb_pairs checks for M = 1 and 8 with
WARM = 2 and for M = 1 with WARM = 1. tests/rtl tb_noncal checks the 80 clocks without an estimation.

| sequence | clocks | time at 4 MHz |
|---|---|---|
| defaults (WARM 1, M 8), two agreeing estimations | 970 | 243 us |
| conv bench (WARM 0, M 1), two agreeing estimations | 490 | 123 us |
| CAL_AT_RESET = 0, no estimation | 80 | 20 us |

## 6. Electrical characteristics

### 6.1 At each corner

The table below gives each figure at the five locked corners with its limit, the run that made it and its
source. The runs are benches of signoff/selra.toml. "Extracted" means that the MDAC core is simulated
from its extracted layout (capacitance only) while the other blocks are schematics. The model is the
real-number model (model/) on parameters that its bench measured on the extracted core at the same corner.
Its noise is an estimate from .noise, because ngspice has no periodic noise analysis.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | run | source |
|---|---|---|---|---|---|---|---|---|
| SNDR, -1 dBFS sine, 10-bit code, dB | 57.37 | 57.97 | 56.49 | 57.63 | 56.61 | at least 56 | model | model |
| THD, dB | -79.8 | -81.1 | -80.3 | -80.9 | -80.5 | | model | model |
| INL, endpoint line, LSB | 0.18 | 0.13 | 0.19 | 0.19 | 0.19 | at most 1 | model | model |
| input-referred noise, uV | 448 | 394 | 542 | 432 | 525 | | model | model |
| beta of the model on conv's sequence | 1.8458 | 1.8434 | 1.8465 | 1.8478 | 1.8487 | | model | model |
| model's beta against conv's, % | 0.066 | 0.076 | 0.046 | 0.084 | 0.086 | at most 0.2 | model, conv | model, extracted |
| six levels from the two-point line, LSB | 0.19 | 0.63 | 0.28 | 0.16 | 0.31 | at most 2 | conv | extracted |
| beta estimated on transistors | 1.8446 | 1.8419 | 1.8456 | 1.8463 | 1.8471 | | conv | extracted |
| beta_eff of one multiply step | 1.8449 | 1.8430 | 1.8456 | 1.8472 | 1.8484 | | model (mdac_step deck) | extracted |
| power of the analog top, supply and references (controller not included), mW | 0.222 | 0.170 | 0.277 | 0.252 | 0.303 | at most 0.6 at tt | conv | extracted |
| OTA DC gain, least over +-0.35 V a side, dB | 65.3 | 64.9 | 60.6 | 66.4 | 63.8 | at least 55 | ota_dc | extracted |
| MDAC loop phase margin, worst state, deg | 82.9 | 81.8 | 82.2 | 82.8 | 83.1 | at least 60 | mdac_loop | extracted |
| CMFB loop phase margin, worst state, deg | 88.7 | 87.1 | 90.2 | 89.0 | 89.3 | at least 45 | mdac_loop | extracted |
| slewing of the largest step, ns | 7.4 | 9.2 | 4.8 | 6.6 | 4.4 | at most 40 | model (mdac_step deck) | extracted |
| time constant of the linear tail, ns | 9.4 | 11.4 | 8.4 | 7.3 | 8.0 | at most 12 | model (mdac_step deck) | extracted |
| output common-mode spread over the steps, mV | 1.85 | 1.32 | 2.02 | 2.23 | 2.32 | at most 5 | model (mdac_step deck) | extracted |
| largest residual of the step's line, mV | 0.210 | 0.233 | 0.203 | 0.252 | 0.199 | at most 0.34 | model (mdac_step deck) | extracted |
| falling-edge controls ahead of phi2e, ns | 4.53 | 6.63 | 3.75 | 3.24 | 3.35 | at least 1 | clk_timing | schematic |
| bias start-up after a 10 ns supply ramp, us | 0.57 | 0.60 | 0.69 | 0.59 | 0.55 | at most 5 | bias_startup | schematic |

The worst case of each remaining row is given in the next table, with its corner.

| figure | result | limit | corner | run | source |
|---|---|---|---|---|---|
| residue error at the end of phi2, largest step | 0.014 mV | at most 0.5 mV | ss_cold | model (mdac_step deck) | extracted |
| non-overlap gap, phi1 to phi2 | 2.35 ns | at least 2 ns | ff_cold | clk_timing | schematic |
| non-overlap gap, phi2 to phi1 | 2.30 ns | at least 2 ns | ff_hot | clk_timing | schematic |
| comparator strobe ahead of the end of phi2e | 10.7 ns | at least 10 ns | ff_cold | clk_timing | schematic |
| phases lost or added over three stops and resumes | 0 | 0 | every corner | clk_timing | schematic |
| shortest phase pulse over the stops and resumes | 96.8 ns | at least 80 ns | ss_cold | clk_timing | schematic |
| Cs-to-X switch on-resistance, 0.70 to 1.00 V | 4.14 kohm | at most 9 kohm | ss_cold | tg_ron | schematic |
| conv's beta against mdac_step's beta_eff | 0.068% | at most 0.25% | ff_hot | conv, model (mdac_step deck) | extracted |

Every conversion at +0.75 V read code 1023 and every conversion at -0.75 V code 0, each with the
over-range flag, at every corner. The level converted next lay within 0.63 LSB of the line at every corner
(conv, extracted). At ngspice's default charge tolerance the held comparator turned in one time step at
ff_cold and -0.75 V read 138, so conv runs 3 fC (design notes 9.13 and 9.14).

### 6.2 Mismatch and offset

The fixed-seed mismatch runs of CI at tt give the figures below.

| figure | result | limit | samples | run | source |
|---|---|---|---|---|---|
| beta_eff of one multiply step | 1.8440 to 1.8454 | 1.70 to 1.95 | 10 | model (mdac_step deck) | extracted |
| MDAC offset, sigma and mean | 5.05 mV, -2.39 mV | | 10 | model (mdac_step deck) | extracted |
| comparator offset, sigma and mean | 4.19 mV, 0.89 mV | | 20 | comp_offset | schematic |
| MDAC plus comparator offset, mean + 3 sigma | 23.0 mV | at most 32 mV | | goal offset_3sigma_mv | extracted, schematic |
| INL under mismatch | 0.06 to 0.23 LSB | at most 1 LSB | 10 | model | model |

Offset is reported before any trim and does not gate. The 32 mV limit is half the redundancy.

### 6.3 Power by block

The power at tt divides among the blocks as the table below gives, each from the run named beside it.
The analog top draws 0.222 mW in conv, supply and references together. The controller's power is not
included.

| block | power at tt | run |
|---|---|---|
| OTA (71 uA) | 128 uW | ota_dc, less the bias cell and the comparator's tail |
| bias (27.1 uA) | 49 uW | bias_startup, schematic |
| comparator (20 uA) | 36 uW | comp_offset without mismatch, schematic |
| clock generator | 8 uW | clk_timing, schematic |
| switch drivers | 2 uW | clk_timing, schematic |

### 6.4 Records outside CI

Runs too long for CI are recorded in doc/ by make targets, each record generated by its script. The
crossing corners that the specification's ranges allow are in doc/crossings.md (make crossings). The whole
converter on a 100 us supply ramp is in doc/ramp100u.md (make ramp100u), and under mismatch in
doc/conv_mc.md (make conv_mc). The MDAC offset over 30 mismatch samples is in doc/step_mc.md (make
step_mc). The choice of conv's numerical settings is in doc/numerics.md, doc/numerics_repaired.md and
doc/numerics_overload.md (runs/numerics.tcl).

## 7. Typical curves

The curves below are generated by runs/plots.tcl and its gnuplot scripts in runs/plots/ (make plots), which
write their data under build/plots and only the pictures into doc/.

### 7.1 Output spectrum

Figure 1 shows the spectrum of 4,096 conversions of a -1 dBFS coherent sine. It comes from make model-tt,
the real-number model at tt on model/params_tt.txt, which make model-params measured with the model bench
on the extracted core. Its SNDR and THD are printed in its title (57.37 dB and -79.76 dB). The model
bench at tt runs the same model on the same block simulations, so section 6.1 gives the same figures to
within the last digit.

![Figure 1. Model output spectrum at tt](selra_spectrum.png)

### 7.2 Linearity

Figure 2 shows the DNL and INL against code from the ramp record of the same make model-tt run, 8
conversions an LSB against the endpoint line, as benches/model_meas.tcl computes them.

![Figure 2. Model DNL and INL at tt](selra_linearity.png)

### 7.3 OTA gain against swing

Figure 3 shows the OTA's open-loop DC gain against the differential output, from ota_dc at tt on the
extracted OTA with the schematic bias cell. The three sweeps hold the output common mode at vcm and 5 mV
above and below it.

![Figure 3. OTA gain against output swing at tt](selra_ota_gain.png)

### 7.4 Loop gain

Figure 4 shows the magnitude and phase of the MDAC's differential loop gain in the sample transfer, hold
and amplify states, from mdac_loop at tt on the extracted core. The reset state, which shorts the outputs
to vcm, closes no loop and is not shown.

![Figure 4. MDAC loop gain at tt](selra_loop_gain.png)

## 8. Layout

### 8.1 MDAC core

The MDAC core (selra_mdac with selra_ota inside) is drawn in Magic Tcl from the kit's device generators.
Its 22 MIM units and 2 inner dummies are placed common-centroid in a ring of 24 dummies, with each side's
Cs and Cf interleaved and the X nets on the MIM top plates. The OTA's input pair is split four ways in an
A B B A row. The core measures 72.9 x 180.9 um (13,188 um2, 0.0132 mm2) with its two 135 fF MIM output
loads, against a budget of 0.02 mm2, and its width fits a column slot of 80 um (one converter for eight
pixel columns of 10 um). The OTA alone measures 53.9 x 70.7 um. DRC (KLayout and Magic's full rules)
reports no error and LVS matches (signoff/selra_ota.toml, signoff/selra_mdac.toml). Figure 5 is generated
by layout/selra_plot.tcl (make plot) from the built layout.

![Figure 5. MDAC core layout](selra_mdac_layout.png)

### 8.2 Controller

The controller (selra_ctrl with its engine and decoder, M = 8) is placed and routed by the stock
OpenROAD flow on sky130_fd_sc_hd (flow/, bench ctrl_flow). The flow repairs timing at the slow and fast
corners with a 5% derate, and each corner is then timed alone on the routed design with its extracted
parasitics. flow/selra_ctrl.sdc constrains the 4 MHz clock, the inputs (q within 25 ns of the rising edge,
rst_n released mid clock-low) and the controls against the phases they gate. The falling-edge controls
must reach their pins within 2.8 ns of the clock pin at the fast corner and 3.6 ns at the slow one, which
keeps clk_timing's margin before phi2e rises above 1 ns. The table below gives the figures of the last
run (signoff sim at tt, 12.2 min on one thread).

| figure | value | corner |
|---|---|---|
| cells after synthesis (Yosys alone, make cells) | 3,496 (3,843) | |
| cells after routing, with taps, the clock tree and buffers | 4,853 | |
| standard-cell area | 46,246 um2 | |
| worst setup slack | 0.605 ns | slow (ss_100C_1v60) |
| worst hold slack | 0.202 ns | fast (ff_n40C_1v95) |
| detailed-route violations | 0 | |
| clock-tree insertion delay, largest | 1.465 ns / 0.583 ns | slow / fast |
| clock pin to the falling-edge controls | 2.745 ns / 0.969 ns | slow / fast |

The kit flip-flop that clk_timing models for these controls takes 0.60 ns from the clock pin on the fast
view, so the routed controller adds 0.37 ns there, and the margin of 3.24 ns at ff_cold becomes about
2.87 ns. At M = 64 the controller is 3,900 cells after synthesis (4,240 in Yosys alone).
