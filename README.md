# Selra

Selra is a 10-bit, 250 kS/s non-binary cyclic analog-to-digital converter for the column-parallel readout
of an image sensor, on SKY130 (1.8 V devices). One fully differential flip-around MDAC of gain
beta = 1 + Cs/Cf = 1.833 (Cs = 250 fF, Cf = 300 fF, 22 MIM units of 50 fF) resolves one decision in each
4 MHz cycle: a sample, 14 steps and a reset make a conversion of 16 cycles and 15 decisions. Because beta is
below 2 the stage is redundant, so comparator and OTA offsets up to about 64 mV do not bend the code. A
foreground radix estimation finds the effective beta at power-up: the inputs are sampled at vcm, the first
decision is forced to +1 and then to -1, and a bisection finds the zero of e(beta). Neither matched
capacitors nor a high-gain OTA set the linearity. The technique is that of "Experimental Implementation of
Non-binary Cyclic ADCs with Radix Value Estimation Algorithm" (sections 2 to 4).

The IP is hand-written SPICE on the SKY130 kit (cells/), the MDAC core drawn in Magic Tcl (layout/), one
SystemVerilog controller (rtl/), plain ngspice decks and Tcl measurements (benches/), and the project's own
tests (tests/).

## 1. Block diagram

```
 vinp, vinn --> [selra_mdac: 2 x (Cs 5 + Cf 6 MIM units), selra_tg switches, selra_ota, selra_cmfb] --> outp, outn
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

selra_adc (cells/selra_adc.spice) joins the analog blocks; the controller drives it. selra_ota and
selra_mdac are drawn (layout/selra_ota.tcl, layout/selra_mdac.tcl); every other block is a schematic.

## 2. Results

The table below gives each figure with its limit, its worst corner, the run that made it and its source.
"Extracted" means that the MDAC core (selra_mdac with selra_ota inside) is simulated from its extracted
layout (capacitance only) while the other blocks are schematics; "schematic" means that no drawn block
takes part. No figure comes from the model yet (it is not built). Runs are benches of
`signoff/selra.toml`; the whole sign-off (`signoff run signoff/selra.toml`) makes all of them.

RESULTS_TABLE

## 3. Tools

The project needs, on PATH: `signoff`, the project's sign-off command (the last line of `signoff run`
gives the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending), ngspice 45 with its Icarus interface (d_cosim), Icarus Verilog 13, Magic
and Netgen (the layout, its DRC and LVS), KLayout (signoff's second DRC deck), Tcl 8.6, make, and the SKY130
kit under $PDK_ROOT (sky130A). `.ci/run` installs Tcl, make and time from Debian's packages and fails if any
of the others is missing.

## 4. Use

The make targets below build, test and sign off the IP. The test command is `make test`; it ends with a
line `N passed, M failed` and exits non-zero on any failure.

| command | what it does |
|---|---|
| `make` | the controller's d_cosim image for the conv bench and the drawn MDAC core (build/) |
| `make test` | the project's own tests: the controller in Icarus, the bench measurements' known answers |
| `make signoff` | the whole sign-off of signoff/selra.toml (every bench at every corner) |
| `make conv-tt` | the whole-converter bench at tt alone, timed |
| `make plot` | the layout picture doc/selra_mdac_layout.png, from the built layout |
| `make crossings` | each block's shortest bench at the crossing corners, outside CI (doc/crossings.md) |
| `make ramp100u` | the whole converter on a 100 us supply ramp, outside CI (doc/ramp100u.md) |
| `make conv-mc` | the whole converter under mismatch, three seeds at tt, outside CI (doc/conv_mc.md) |
| `signoff sim signoff/selra.toml BENCH --corner tt` | one bench at one corner while designing |

## 5. Repository

The folders of the repository hold the following.

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file: selra_bias, selra_ota, selra_cmfb, selra_tg, selra_caps, selra_mdac, selra_comp, selra_clkgen, selra_swdrv, and the analog top selra_adc |
| layout/ | Magic Tcl: selra_ota.tcl, selra_mdac.tcl (the MDAC core), selra_plot.tcl (the layout picture) |
| rtl/ | selra_ctrl.sv (sequencer), selra_est.sv (estimation engine), selra_dec.sv (decoder) |
| benches/ | ngspice decks (ota_dc, mdac_loop, mdac_step, bias_startup, comp_offset, tg_ron, clk_timing, conv), the d_cosim top conv_ctrl.sv, and the Tcl measurements conv_post.tcl, loop_pm.tcl, step_post.tcl |
| runs/ | the runs outside CI: crossings (configuration and script) and the long whole-converter runs |
| signoff/ | selra.toml (cells, benches, project rows, goals, faults), selra_ota.toml and selra_mdac.toml (the drawn cells), selra.limits.toml (the locked rows, copied unchanged), pending |
| tests/ | rtl/, post/, loop/, step/ (the project's tests), cases/ (inputs the project writes), faults/ (planted faults), fixtures/ (files from elsewhere: none yet) |
| doc/ | datasheet.md, design-notes.md (each design failure, its cause and fix), design_review.rst (the review table), crossings.md and the long runs' records, selra_mdac_layout.png |
