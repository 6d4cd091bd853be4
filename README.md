# Selra

Selra is a 10-bit, 250 kS/s non-binary cyclic analog-to-digital converter for the column-parallel readout
of an image sensor, on SKY130 (1.8 V devices). One fully differential flip-around MDAC of gain
beta = 1 + Cs/Cf = 1.833 (Cs = 250 fF, Cf = 300 fF, 22 MIM units of 50 fF) resolves one decision in each
4 MHz cycle: a sample, 14 steps and a reset make a conversion of 16 cycles and 15 decisions. Because beta
is below 2, the stage is redundant: comparator and OTA offsets up to about 64 mV do not bend the code, and
a foreground radix estimation finds the effective beta at power-up (the inputs sampled at vcm, the first
decision forced to +1 and then to -1, and a bisection for the zero of e(beta)), so neither matched
capacitors nor a high-gain OTA set the linearity. The technique is that of "Experimental Implementation of
Non-binary Cyclic ADCs with Radix Value Estimation Algorithm" (sections 2 to 4).

The IP is hand-written SPICE on the SKY130 kit (cells/), one SystemVerilog controller (rtl/), plain
ngspice decks and Tcl measurements (benches/), and the project's own tests (tests/).

## Block diagram

```
 vinp, vinn --> [selra_mdac: 2 x (Cs = 5 + Cf = 6 MIM units), selra_tg switches, selra_ota, selra_cmfb] --> outp, outn
 vcm, vrefp, vrefn (decoupled in selra_adc) --^        ^ switch gates                                  |
                                                        |                                               v
 clk 4 MHz --> selra_clkgen --phi1, phi1e, phi2, phi2e--> selra_swdrv <---- q ---- selra_comp (preamp, StrongARM, SR latch)
               (strobe at the clock's rising edge) -----------------------------------^  ^ strobe     | q
                                                        ^ run samp step rstc calm force fval            |
 selra_bias (beta multiplier, start-up, cascoded mirrors) --> vbn vbnc vbp vbpc vbref vbcmp             v
                                                        |                                               |
              rtl/selra_ctrl.sv: sequencer, selra_est (estimation engine), selra_dec (decoder) <--------+
                                 --> value[11:0], code[9:0], ovr, valid, beta[16:0], ready, cal_err, busy
```

selra_adc (cells/selra_adc.spice) joins the analog blocks; the controller drives it.

## Results

Every figure is from the schematic (no block is laid out yet) unless it says otherwise; none is from the
model (not built yet) or from an extracted layout. "Run" names the bench of `signoff/selra.toml` and the
corner; the whole sign-off (`signoff run signoff/selra.toml`) makes all of them.

| figure | limit | result | corner | run | from |
|---|---|---|---|---|---|
| Whole converter: six levels from the two-point line (conv_tt) | at most 2 LSB | 0.44 LSB | tt | conv | schematic |
| Whole converter at every corner (conv_all) | at most 2 LSB | 0.16 (ss_cold), 0.16 (ss_hot) LSB; not met at ff_cold (41.3 LSB) and ff_hot (estimation failed), see signoff/pending | all | conv | schematic |
| Power, supply and references over whole conversions | at most 0.6 mW | 0.222 mW | tt | conv | schematic |
| beta estimated on transistors | reported | 1.8338 (tt), 1.8321 (ss_cold), 1.8332 (ss_hot), 1.8334 (ff_cold) | | conv | schematic |
| Overload: +0.75 V / -0.75 V codes, over-range flag, 0 V after | R4 | 1023 / 0, flag at both ends, 0 V after within 0.25 LSB of the first 0 V code | tt, ss_cold, ss_hot, ff_cold | conv | schematic |
| OTA DC gain, least over +-0.35 V a side | at least 55 dB | 58.8 dB (63.1 at tt) | ss_hot | ota_dc | schematic |
| MDAC loop phase margin, worst state | at least 60 deg | 76.7 deg | ss_cold | mdac_loop | schematic |
| CMFB loop phase margin, worst state | at least 45 deg | 79.3 deg | ss_cold | mdac_loop | schematic |
| Bias start-up after the supply passes 95% (10 ns and 100 us ramps) | at most 5 us | 0.82 us | ss_hot, 10 ns | bias_startup | schematic |
| Comparator offset, sigma of 20 mismatch samples | reported | 4.19 mV | tt | comp_offset | schematic |
| Cs-to-X switch on-resistance, 0.70 to 1.00 V (R3) | at most 9 kohm | 4.14 / 3.00 kohm | ss_cold / ss_hot | tg_ron | schematic |
| Non-overlap gaps phi1 to phi2 / phi2 to phi1 | at least 2 ns | 2.72 / 2.69 ns | ff_cold | clk_timing | schematic |
| Comparator strobe ahead of the end of phi2e (R8) | at least 10 ns | 10.5 ns | ff_cold | clk_timing | schematic |
| Radix estimation, the paper's known case | 1.72208 within 2^-12 | 1.722076 | | tests/rtl tb_est_paper | RTL |
| SNDR, INL, model-to-transistor beta agreement | 56 dB, 1 LSB, 0.2% | not built | | model | model |
| Controller bench, reset test, flow | 0 failures, 0 unknown, slack >= 0, 0 violations | not built as sign-off benches; the controller's own Icarus tests pass | | ctrl_tb, ctrl_flow | RTL |

Not yet met or not yet built: see signoff/pending, which CI prints. The whole-converter bench (conv) takes
24 min 13 s of one ngspice thread at tt, measured while nine other ngspice runs shared the eight cores (an
earlier deck, 11 us of circuit time longer, took 20 min 40 s on a nearly idle machine); the budget of
architecture.md is 15 min a corner, and is missed.

## Tools

The project needs, on PATH: `signoff` (the project's sign-off command: the last line of `signoff run` says
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list), ngspice 45 (with its Icarus interface for d_cosim), Icarus Verilog 13, Tcl 8.6, make, and
the SKY130 kit under $PDK_ROOT (sky130A). `.ci/run` installs Tcl, make and time from Debian's packages and
fails if any of the others is missing.

## Use

```
make            # the controller's d_cosim image for the conv bench (build/conv_ctrl.vvp)
make test       # the project's own tests: the test command (controller in Icarus, the bench measurements)
make signoff    # the whole sign-off, every bench at every corner (30 min on 8 cores, most of it the conv bench)
make conv-tt    # the whole-converter bench at tt alone, timed
signoff sim signoff/selra.toml BENCH --corner tt   # one bench at one corner while designing
```

`make test` ends with a line `N passed, M failed` and exits non-zero on any failure.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one SPICE subcircuit a file: selra_bias, selra_ota, selra_cmfb, selra_tg, selra_caps, selra_mdac, selra_comp, selra_clkgen, selra_swdrv, and the analog top selra_adc |
| rtl/ | selra_ctrl.sv (sequencer), selra_est.sv (estimation engine), selra_dec.sv (decoder) |
| benches/ | ngspice decks (ota_dc, mdac_loop, bias_startup, comp_offset, tg_ron, clk_timing, conv), the d_cosim top conv_ctrl.sv, and the Tcl measurements conv_post.tcl and loop_pm.tcl |
| signoff/ | selra.toml (cells, benches, project rows, faults), selra.limits.toml (the locked rows, copied unchanged), pending |
| tests/ | rtl/ (controller benches in Icarus), post/ and loop/ (known-answer tests of the measurements), cases/ (inputs the project writes), faults/ (planted faults), fixtures/ (files from elsewhere: none yet) |
| doc/ | datasheet.md, design-notes.md (each design failure, its cause and fix), the review table |
