# Selra

Selra is a 10-bit, 250 kS/s non-binary cyclic analog-to-digital converter for the column-parallel readout
of an image sensor, on SKY130 (1.8 V devices). One fully differential flip-around MDAC of gain
beta = 1 + Cs/Cf = 1.833 (Cs = 250 fF, Cf = 300 fF, 22 MIM units of 50 fF) resolves one decision in each
4 MHz cycle. A conversion takes 16 cycles (a sample, 14 steps and a reset) and makes 15 decisions. Because
beta is below 2 the stage is redundant, and comparator and OTA offsets up to about 64 mV do not bend the
code. A foreground radix estimation finds the effective beta at power-up. The inputs are sampled at vcm,
the first decision is forced to +1 and then to -1, and a bisection finds the zero of e(beta). Neither
matched capacitors nor a high-gain OTA set the linearity. The technique is that of "Experimental
Implementation of Non-binary Cyclic ADCs with Radix Value Estimation Algorithm" (sections 2 to 4). The
datasheet is doc/datasheet.md.

The IP is hand-written SPICE on the SKY130 kit (cells/), the MDAC core drawn in Magic Tcl (layout/), one
SystemVerilog controller (rtl/), a real-number SystemVerilog model of the converter (model/), plain ngspice
decks and Tcl measurements (benches/), and the project's own tests (tests/).

The quickest look at the converter is `make model-tt`. It runs the model at tt on the parameters that the
model bench measured there on transistors (model/params_tt.txt), in about 25 s, and prints the estimated
beta, the codes of the whole-converter bench's levels, the SNDR of a -1 dBFS sine and the INL over every
code. The project's tests run with `make test`.

## 1. Block diagram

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

selra_adc (cells/selra_adc.spice) joins the analog blocks. The controller drives it from registers on both
clock edges, so the analog netlist holds no latch but the comparator's own. selra_ota and selra_mdac are
drawn (layout/selra_ota.tcl, layout/selra_mdac.tcl), and every other block is a schematic.

## 2. Results

The table below gives each figure with its limit, its worst corner, the run that made it and its source.
"Extracted" means that the MDAC core (selra_mdac with selra_ota inside) is simulated from its extracted
layout (capacitance only) while the other blocks are schematics. "Schematic" means that no drawn block
takes part. "Model" means the real-number model (model/) on parameters that the model bench measured on
the extracted core at the same corner and sample. "Routed" means the controller after the stock OpenROAD
flow, timed on its extracted wiring. Runs are benches of `signoff/selra.toml`, and the whole
sign-off (`signoff run signoff/selra.toml`) makes all of them.

| figure | limit | result | worst corner | run | source |
|---|---|---|---|---|---|
| SNDR of the 10-bit code, -1 dBFS coherent sine, 4,096 points, after the M = 8 estimation with noise (noise estimated from .noise) | at least 56 dB | 56.49 dB (tt 57.37, ss_cold 57.97, ff_cold 57.63, ff_hot 56.61) | ss_hot | model | model |
| SNDR at typical (stretch) | at least 59 dB | 57.37 dB, missed (a stretch row gates nothing) | tt | model | model |
| INL over every code, endpoint line, 10 fixed-seed mismatch samples | at most 1 LSB | 0.23 LSB (0.06 to 0.23) | tt | model | model |
| Input-referred noise, sum of the three .noise estimates over the steps | reported | 394 to 542 uV (tt 448) | ss_hot | model | model |
| Model's beta against conv's (goals beta_agree_*) | at most 0.2% | 0.086% (tt 0.066, ss_cold 0.076, ss_hot 0.046, ff_cold 0.084) | ff_hot | model, conv | model, extracted |
| Model's beta, conv's noiseless sequence | reported | 1.8458 (tt), 1.8434 (ss_cold), 1.8465 (ss_hot), 1.8478 (ff_cold), 1.8487 (ff_hot) | | model | model |
| Model's beta with M = 8 and noise (G4) | reported | 0.012 to 0.026% below the noiseless beta at every corner | ss_hot | model | model |
| conv's eight levels on the model, two-point line (R13) | at most 2 LSB | 0.13 LSB (0 at the other corners) | ss_cold | model | model |
| Six levels from the two-point line (conv_tt) | at most 2 LSB | 0.19 LSB | tt | conv | extracted |
| Six levels from the two-point line at every corner (conv_all) | at most 2 LSB | 0.63 LSB (tt 0.19, ss_hot 0.28, ff_cold 0.16, ff_hot 0.31) | ss_cold | conv | extracted |
| Power of the analog top, supply and references over whole conversions (controller not included) | at most 0.6 mW | 0.222 mW | tt | conv | extracted |
| beta estimated on transistors (two agreeing single-pair estimates, mean) | reported | 1.8446 (tt), 1.8419 (ss_cold), 1.8456 (ss_hot), 1.8463 (ff_cold), 1.8471 (ff_hot) | | conv | extracted |
| Overload: +0.75 V and -0.75 V codes and flags (rows conv_clip_*, conv_ovr_*), and the next level after each | 1023 and 0 with flags, next level on the line | 1023 and 0, each with its flag, at every corner; next level within 0.63 LSB | ss_cold | conv | extracted |
| beta_eff of one multiply step | reported | 1.8449 (tt), 1.8430 (ss_cold), 1.8456 (ss_hot), 1.8472 (ff_cold), 1.8484 (ff_hot) | | model (its mdac_step deck) | extracted |
| conv's beta against mdac_step's beta_eff (design review G3) | at most 0.25% | 0.068% (conv 0.0005 to 0.068% below beta_eff) | ff_hot | conv, model (its mdac_step deck) | extracted |
| OTA DC gain, least over +-0.35 V a side, common mode at vcm and vcm +-5 mV | at least 55 dB | 60.6 dB (65.3 at tt) | ss_hot | ota_dc | extracted |
| MDAC loop phase margin, worst state | at least 60 deg | 81.8 deg | ss_cold | mdac_loop | extracted |
| CMFB loop phase margin, worst state | at least 45 deg | 87.1 deg | ss_cold | mdac_loop | extracted |
| Slewing of the largest step | at most 40 ns | 9.2 ns | ss_cold | model (its mdac_step deck) | extracted |
| Time constant of the linear tail | at most 12 ns | 11.4 ns | ss_cold | model (its mdac_step deck) | extracted |
| Residue error at the end of phi2 | at most 0.5 mV | 0.014 mV | ss_cold | model (its mdac_step deck) | extracted |
| Output common mode at the end of phi2, spread over the steps after the first conversion (H3) | at most 5 mV | 2.32 mV (1.32 at ss_cold) | ff_hot | model (its mdac_step deck) | extracted |
| Largest residual of the step's held-to-held line (H3) | at most 0.34 mV | 0.252 mV (0.199 at ff_hot) | ff_cold | model (its mdac_step deck) | extracted |
| beta_eff under mismatch, 10 fixed-seed samples | 1.70 to 1.95 | 1.8440 to 1.8454 | tt | model (its mdac_step deck) | extracted |
| MDAC plus comparator offset, mean + 3 sigma | at most 32 mV | 23.0 mV (MDAC sigma 5.05 mV, mean -2.39 mV; comparator 4.19 mV) | tt | model (its mdac_step deck), comp_offset | extracted, schematic |
| Bias start-up after the supply passes 95% (10 ns and 100 us ramps) | at most 5 us | 0.69 us | ss_hot, 10 ns | bias_startup | schematic |
| Comparator offset, sigma of 20 mismatch samples | reported | 4.19 mV | tt | comp_offset | schematic |
| Cs-to-X switch on-resistance, 0.70 to 1.00 V (R3) | at most 9 kohm | 4.14 / 3.00 kohm | ss_cold / ss_hot | tg_ron | schematic |
| Non-overlap gaps phi1 to phi2 / phi2 to phi1 | at least 2 ns | 2.35 / 2.30 ns | ff_cold / ff_hot | clk_timing | schematic |
| Comparator strobe ahead of the end of phi2e (R8) | at least 10 ns | 10.7 ns | ff_cold | clk_timing | schematic |
| Falling-edge controls settled before phi2e rises, kit flip-flops as the controller's registers (H5) | at least 1 ns | 3.24 ns | ff_cold | clk_timing | schematic |
| Phases lost or added over three stops and resumes (J3) | 0 | 0 at every corner | | clk_timing | schematic |
| Shortest phase pulse over the stops and resumes (J3) | at least 80 ns | 96.8 ns | ss_cold | clk_timing | schematic |
| Every row of each block's shortest bench (the model bench for the MDAC core) at the four crossing corners | each row's limit | all met but the SNDR stretch (56.53 to 58.24 dB); least margins: step_tau 11.63 ns (xc_ff_hot_high); sndr 56.53 dB, clk_gap21 2.35 ns, clk_strobe_lead 10.7 ns (xc_ff_hot_low_vdd); step_fit 0.294 mV (xc_ss_cold_low) | xc_ff_hot_high, xc_ff_hot_low_vdd | make crossings (doc/crossings.md) | extracted, schematic, model |
| Whole converter on a 100 us supply ramp, reset released at 90% (R5) | at most 2 LSB | 0.19 LSB, beta 1.844574 (the same as on the 10 ns ramp in CI) | tt | make ramp100u (doc/ramp100u.md) | extracted |
| Whole converter under mismatch, three fixed seeds | at most 2 LSB | 0.16 to 1.26 LSB, beta 1.8446 to 1.8449, overload codes and flags in every sample | tt | make conv_mc (doc/conv_mc.md) | extracted |
| MDAC offset under mismatch, 30 fixed seeds (H4) | reported | sigma 5.70 mV, mean -0.20 mV, beta_eff 1.8437 to 1.8460 | tt | make step_mc (doc/step_mc.md) | extracted |
| conv's settings against the tightest (1 fC, 4 ns): decoded values, estimates | within 1 code, 2^-10 | 3 fC and 4 ns, the deck's, within at every corner with 1.33 times the time points of ngspice's default 10 fC; 10 fC read -0.75 V as 138 at ff_cold and moved an estimate by 0.0013 | ff_cold | runs/numerics.tcl (doc/numerics_overload.md; the earlier doc/numerics.md and doc/numerics_repaired.md on earlier cores) | extracted |
| MDAC core area and width | at most 0.02 mm2 | 0.0132 mm2 (72.9 x 180.9 um, with the 135 fF output loads); fits an 80 um column slot | | selra_mdac.toml (LVS) | layout |
| DRC errors (KLayout and Magic) / LVS of selra_ota and selra_mdac | 0 / match | 0 / match | | selra_ota.toml, selra_mdac.toml | layout |
| Radix estimation, the paper's known case | 1.72208 within 2^-12 | 1.722076 | | tests/rtl tb_est_paper | RTL |
| Radix estimate against the exact root, 145 cases at M = 1, 8 and 64 | within 2^-14 | 3.0e-5 at most | | tests/rtl tb_est_exact | RTL |
| Controller bench and reset test | 0 failures, 0 unknown | 0 of 94 checks failed, 0 unknown | | ctrl_tb | RTL |
| Controller cells at M = 8, after synthesis | at most 4,000 | 3,496 (3,843 in Yosys alone, make cells) | | ctrl_flow | synthesis |
| Controller's worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.202 ns (hold; setup 0.605 ns at slow) | fast | ctrl_flow | routed |
| Controller's detailed-route violations | 0 | 0 | | ctrl_flow | routed |
| Controller's standard-cell area and die, after routing | reported | 46,246 um2 of cells (4,853 with taps, clock tree and buffers) on a 93,654 um2 die | | ctrl_flow | routed |
| Clock-tree insertion delay, and the falling-edge controls' margin before phi2e rises with it (H5) | at least 1 ns | insertion 0.58 ns (fast), 1.47 ns (slow); about 2.87 ns left at ff_cold of clk_timing's 3.24 ns, the SDC holding the outputs to 2.8 ns at fast and 3.6 ns at slow | fast | ctrl_flow, clk_timing | routed, schematic |

What is not yet met or not yet built stands in signoff/pending, which CI prints. The runs outside CI are
recorded in doc/ (crossings.md, ramp100u.md, conv_mc.md, step_mc.md, numerics.md, numerics_repaired.md,
numerics_overload.md). The whole-converter runs among them (ramp100u.md, conv_mc.md) ran conv's deck at ngspice's
default 10 fC charge tolerance, before the 3 fC of design notes 9.14, and were not run again.

The whole-converter bench conv is 256 active and 400 stopped clock cycles. The narrowed estimation
engine's searches and weights stop the phases for 185 more cycles than before, and took conv at tt from
540 s to 575 s on one thread (design notes, section 8, item 13). In the last CI run, on a clean clone with
an empty home and eight cores, on a machine two to three times slower than the one of the CI run before
(design notes, section 9, item 15), conv took 1,944 to 2,252 s a corner with its five runs at once beside
the model bench's fifteen (budget 12 min a corner, in signoff/pending as conv_runtime). Its 3 fC charge
tolerance, which keeps the held comparator from turning in one time step (item 14), costs about 1.33 times
the time points of the default, with which conv took 480 to 537 s a corner on the faster machine. The model
bench took 234 to 352 s a run, the controller's flow 1,264 s on one thread and ctrl_tb 21 s. The whole CI
run took 67.5 min, and the three sign-offs 369.5 CPU-minutes (21,356 s for selra.toml with its four planted
faults, 253 s for selra_mdac.toml and 562 s for selra_ota.toml), against 122.4 CPU-minutes on the faster
machine at the default tolerance. The next clean-clone run, of the same deck with the flow's limit at
45 min, took 63.2 min and 347.3 CPU-minutes, with conv at 1,904 to 2,092 s a corner and the flow at 1,222 s.
Both are over the budget of 100 CPU-minutes, which stands in
signoff/pending (signoff_cpu). On a machine of two cores as slow as this one the sign-offs alone would take
about 185 min, past the 120 at which CI stops; on one as fast as the earlier, about 68 min. The flow starts
last, because signoff queues the benches in the order of the rows and the locked logic rows come last.
conv's time limit in signoff/selra.toml is 75 min, the model bench's 15 min and the flow's 45 min, twice
the longest times of this machine. conv took 27 to 39 min a
corner before the controller took over the retiming that eight kit latches had done in the analog netlist
and the numerics were chosen again by whole runs (doc/design-notes.md, section 9, items 9 to 11).

## 3. Tools

The project needs the following on PATH:
- `signoff`, the project's sign-off command, whose last line gives the verdict (only SIGNOFF PASS is signed
  off, and SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending)
- ngspice 45 with its Icarus interface (d_cosim), and Icarus Verilog 13
- Magic and Netgen for the layout, its DRC and LVS, and KLayout for signoff's second DRC deck
- Tcl 8.6, make, and the SKY130 kit under $PDK_ROOT (sky130A)
- OpenROAD, Yosys with its read_slang frontend, and OpenROAD-flow-scripts under $FLOW_HOME (platform
  sky130hd) for the controller's flow

`.ci/run` installs Tcl, make and time from Debian's packages and fails if any of the others is missing.
`make plots`, which CI does not run, also needs gnuplot (Debian's gnuplot-nox) and ImageMagick's convert.

## 4. Use

The make targets below build, test and sign off the IP. The test command is `make test`, which ends with a
line `N passed, M failed` and exits non-zero on any failure.

| command | what it does |
|---|---|
| `make model-tt` | the model at tt on model/params_tt.txt: beta, the levels' codes, SNDR and INL, in about 25 s |
| `make` | the controller's d_cosim image for the conv bench, the model (build/model.vvp) and the drawn MDAC core (build/) |
| `make test` | the project's own tests: the controller in Icarus, the bench measurements' known answers |
| `make signoff` | the whole sign-off of signoff/selra.toml (every bench at every corner) |
| `make conv-tt` | the whole-converter bench at tt alone, timed |
| `make flow` | the controller through the stock flow on one thread (the ctrl_flow bench by hand, in build/ctrl_flow), timed |
| `make cells` | the controller's cell count in Yosys alone at M = 8 and 64 |
| `make plot` | the layout picture doc/selra_mdac_layout.png, from the built layout |
| `make plots` | the datasheet's curves doc/selra_*.png (runs/plots.tcl), from make model-tt, ota_dc and mdac_loop at tt, outside CI |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI (doc/crossings.md) |
| `make ramp100u` | the whole converter on a 100 us supply ramp, outside CI (doc/ramp100u.md) |
| `make conv_mc` | the whole converter under mismatch, three seeds at tt, outside CI (doc/conv_mc.md) |
| `make step_mc` | one multiply step of the extracted core under mismatch, 30 seeds at tt, outside CI (doc/step_mc.md) |
| `make numerics` | the whole converter at each numerical setting of runs/numerics.tcl and five corners, outside CI (doc/numerics.md) |
| `make model-params` | model/params_tt.txt again, from the model bench's block simulations at tt (about 2.5 min) |
| `signoff sim signoff/selra.toml BENCH --corner tt` | one bench at one corner while designing |

## 5. Repository

The folders of the repository hold the following.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file: selra_bias, selra_ota, selra_cmfb, selra_tg, selra_caps, selra_mdac, selra_comp, selra_clkgen, selra_swdrv, and the analog top selra_adc |
| layout/ | Magic Tcl: selra_ota.tcl, selra_mdac.tcl (the MDAC core), selra_plot.tcl (the layout picture) |
| flow/ | the controller's stock flow: config.mk, the constraints selra_ctrl.sdc, the global routing layers (fastroute.tcl), the antenna repair after global routing (post_grt.tcl) and the repair after the clock tree (post_cts.tcl), the timing of one corner on the routed design (sta.tcl) and the cell count in Yosys (cells.tcl) |
| rtl/ | selra_ctrl.sv (sequencer), selra_est.sv (estimation engine), selra_dec.sv (decoder) |
| model/ | selra_afe.sv (the real-number front end: sampling, the charge equation of a step, settling, comparator, noise, and the fit of the stage to the step bench's record), selra_model.sv (the runs around the unchanged controller), params_tt.txt (generated by `make model-params`) |
| benches/ | ngspice decks (ota_dc, mdac_loop, mdac_step, bias_startup, comp_offset, tg_ron, clk_timing, conv), the d_cosim top conv_ctrl.sv, the Tcl measurements conv_post.tcl, loop_pm.tcl, step_post.tcl, the model bench model.tcl with its decks model_ota.sp and model_noise.sp, the model's measurement model_meas.tcl (SNDR, INL), and the controller's flow bench ctrl_flow.tcl |
| runs/ | the runs outside CI, namely the crossings (configuration and script), the long runs (long.tcl), conv's numerical settings (numerics.tcl), one forced pair of the estimation (step_pair.sp, step_pair.tcl, selra_pairs.toml) and the datasheet's curves (plots.tcl with the gnuplot scripts in runs/plots/) |
| signoff/ | selra.toml (cells, benches, project rows, goals, faults), selra_ota.toml and selra_mdac.toml (the drawn cells), selra.limits.toml (the locked rows, copied unchanged), pending |
| tests/ | rtl/, post/, loop/, step/, clk/, pairs/, numerics/, model/, modelbench/, model_meas/, plots/, ctrl_tb/, ctrl_flow/ (the project's tests), cases/ (inputs the project writes), faults/ (planted faults), fixtures/ (files from elsewhere: none yet) |
| doc/ | datasheet.md, design-notes.md (each design failure, its cause and fix), design_review.rst (the review table), the generated records of the runs outside CI (crossings.md, ramp100u.md, conv_mc.md, step_mc.md, numerics.md, numerics_repaired.md, numerics_overload.md), the generated pictures selra_mdac_layout.png and selra_spectrum.png, selra_linearity.png, selra_ota_gain.png, selra_loop_gain.png |
