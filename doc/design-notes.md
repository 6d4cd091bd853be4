# Selra design notes

Each design failure met while building Selra is recorded here with its cause and its fix, newest last
within each block. Figures come from `signoff sim signoff/selra.toml BENCH --corner C` unless a note says
otherwise. Since the MDAC core was drawn, every bench that holds selra_ota or selra_mdac simulates their
extracted netlists (capacitance only).

## 1. Comparator (selra_comp)

1. **Hysteresis from the output latch.** A NAND set-reset latch placed directly on the StrongARM outputs
   gave about 1 mV of state-dependent offset, and a -2 mV decision failed. The NAND inputs load the two
   outputs unequally, depending on the state held. A kit inverter now sits on each output, followed by a NOR
   latch, and the nominal offset is 0.036 mV.
2. **Decisions followed the time step.** At ngspice's default reltol of 1e-3, with a maximum step of 0.2 to
   1 ns, decisions within a few mV went wrong (a false -2.5 mV offset at ss_cold). comp_offset runs at
   reltol 1e-4, where decisions hold to 0.1 mV.
3. **Offset too high.** Sigma was 5.9 mV with a low-Vt W = 3 L = 0.5 preamp pair and an L = 0.15 StrongARM
   pair. The pair is now W = 6 L = 0.6 with cascodes and the StrongARM pair L = 0.3 (preamp gain 7.7 to 9),
   which gives 4.19 mV over 20 samples at tt.
4. **Preamp tail short of headroom.** The tail sat at 0.22 V at tt and 0.18 V at ss_cold. The wider pair
   lifted it to about 0.26 V.

## 2. Clock generator (selra_clkgen)

1. **Delays out of their window.** The first RC values gave Td = 27.7 ns at ss_cold and an early-phase lead
   of 3.45 ns, because the RC spread (x 1.6) adds to the gate threshold shift (x 1.2). The three delay
   resistors were rescaled (l = 72, 30, 50 um), which gave Td of 12.5 ns at ff_cold and 23.1 ns at ss_cold.
   clk_timing as it stands reads 12.0 ns at ff_cold and 22.8 ns at ss_cold.
2. **Clock generator busy while the phases were stopped.** With run low the clock still drove the delay RC,
   the phase gates and the latches, about 106 time points a stopped cycle in conv. The clock now enters the
   delay only while run1 or run2 is high (a NAND2 on their inverses). With both low the phases, the strobe
   and the RC stay still, which also saves the generator's power between conversions.
3. **Kit latches in the analog netlist (design review H1).** The two run latches of the generator and the six
   latches of selra_swdrv carried 890 of conv's 3,023 equations, and their storage nodes swing less charge
   than ngspice's default tolerance (section 9, item 2). run1 and run2 now come from the controller's
   registers on the rising and the falling edge, and the generator keeps two kit inverters for r1b and r2b.
   clk_timing models those registers as kit flip-flops with their buffers and 20 fF wires, and stops and
   resumes the phases in the order of design review J3. The least clk_fall_margin over the five corners is
   3.24 ns and the least clk_pulse_min 96.8 ns, with no phase lost or added (clk_phase_count 0).
4. **Gaps read under the wrong loads.** The former clk_timing loaded every output with 30 fF and a kit
   inverter. With the switch drivers, the CMFB's switch gates and estimated wires in their place, the early
   phases carry about 10 fF and phi1eb, phi2eb nothing, so each phase rises sooner after the other's
   feedback falls. gap21 reads 3.1 ns at tt and 2.3 ns at ff_cold and ff_hot, against 3.6 and 2.7 ns before.
   30 fF back on phi1e and phi2e alone restored 0.23 ns of it. The rows (2 ns) are met at every corner and
   crossing, so the RC delays are kept.
5. **A slow timing bench.** With the kit flip-flops and the switch drivers the bench has 2,307 equations and
   took 2.5 min at a 0.1 ns maximum step, and a 0.5 ns maximum step misread gap21 by 0.2 ns. With reltol 3e-4,
   trtol 1 and a 2 ns maximum step, every crossing lies within 20 ps of a run at a 0.05 ns maximum step with
   the default tolerances (tt and ff_cold), and a corner takes about 30 s.

## 3. Bias (selra_bias)

1. **Dead in DC at tt and ss_cold.** The start-up injected from vbp to vbn while the cascode gates, fed by
   the core itself, were collapsed. It now also pulls vbp and vbpc down.
2. **Model error at the slow corners** ("Pclm not positive") from the pfet_01v8 bin above L = 8 um. Long
   devices are three L = 7 um devices in series.
3. **No start on a 100 us ramp until 1.71 V.** The start-up released as soon as vbn rose. It now senses the
   current of a cascoded NMOS unit against a weak PMOS leaker, NOR-ed with pd, and re-arms if the core falls.
4. **Over budget, left open.** The bias draws 27.1 uA (48.9 uW) at tt against about 25 uA budgeted. The analog
   top is at 0.22 mW against 0.6 mW, so the bias is left as it is.

## 4. OTA (selra_ota) and its benches

1. **57.3 dB at ss_hot in the first cut.** The bias current there is 1.4 x tt and the PMOS Vdsat reached
   0.16 V inside 0.51 V of headroom. The PMOS source unit was widened from 8 to 16 um and the PMOS cascode
   unit from 4 to 8 um, which gave 58.7 dB at ss_hot, extracted.
2. **ota_dc first read 53.4 dB.** Averaging over whole clock periods picked up the CMFB's switched-capacitor
   load. The gain is taken from the settled ends of the phases.
3. **Scratch decks read the gain 1.5 to 2 dB high.** signoff runs ngspice with ngbehavior=hsa, which gives
   multi-finger devices about 3% more current and 10% more gds. Simulations outside signoff use signoff's
   .spiceinit.
4. **Degeneration resistor at an undrawable width.** res_high_po w = 1 um is not one of the kit's drawn
   widths. It is now w = 1.41 l = 28.65 um, whose 221 ohm of heads and 6,665 ohm of body keep 6.9 kohm.
5. **ota_dc's operating point came from the transient start at ss_cold.** Newton's method failed on the
   self-biased bias cell, as in mdac_loop (section 7, item 2). The deck now sets nodes on the bias lines,
   the outputs and the CMFB node. Every corner converges by Newton's method and the gains are unchanged
   (58.7 dB at ss_hot, 62.7 dB at ss_cold).
6. **Amplify-phase noise above its budget.** The model bench reads a differential output noise of 840 uV
   at tt and 1031 uV at ss_hot (extracted core), and the model's SNDR falls to about 55 dB at ss_hot. On
   the schematic the CMFB-controlled bottom sources and the top PMOS sources give two thirds of the noise
   power, because near weak inversion their gm is several times the degenerated pair's gm_eff (about
   110 uS). The schematic's noise deck read 996 uV at tt. Bottom sources at W=20 L=2 gave 963 uV, and at
   W=10 L=4 839 uV, but then they sat in triode at ss_hot (Vds 0.22 V, Vdsat 0.36 V). NMOS cascodes at
   W=10 L=0.5 gave 993 uV, and 2 Rs of 3.5 and 1.9 kohm gave 906 and 859 uV. Output load capacitance acts
   most directly.
7. **Attempt with 2 Rs = 1.0 kohm and 150 fF MIM loads on fbp and fbn.** DRC 0 and LVS match for the OTA and
   the MDAC core (area 13,225 um2). At ss_cold sigma_amp fell from 772 to 502 uV and the model's SNDR
   read 58.50 dB, tau 8.16 ns, slewing 21.2 ns, phase margins 78.9 and 86.9 deg, but the step's largest
   residual rose from 0.25 to 0.39 mV against 0.34 mV. Each change was also run alone at ss_cold. The loads
   with the 6.9 kohm degeneration gave a residual of 0.23 mV and tau 13.2 ns (above 12 ns), and the 1.0 kohm
   degeneration without loads gave 0.46 mV and tau 6.0 ns. The residual follows the degeneration.
8. **Attempt with 2 Rs = 3.5 kohm and 170 fF loads.** At tt sigma_amp was 613 uV (2.7 dB below 840 uV) and
   the SNDR 57.64 dB, at ss_hot 754 uV (2.7 dB below 1031 uV) and 56.65 dB. tau was 10.6 ns at ss_cold,
   the gains 60.5 to 66.0 dB, the phase margins 81.3 and 87.1 deg at ss_cold. The step's largest residual
   was 0.28 to 0.32 mV at ss_cold, tt, ss_hot and ff_hot but 0.37 mV at ff_cold, above the 0.34 mV row.
   Neither attempt kept every row, so the cells stayed at 6.9 kohm without loads. Two ways were left open,
   a degeneration between 3.5 and 6.9 kohm with loads sized to tau, or the source devices' gm/Id with the
   bias units and the vbref replica, each to be weighed against the residuals at ff_cold.
9. **Attempt with four tail units, four bottom units and 135 fF loads (kept).** The tails xmt1 and xmt2 are
   four units a side (W=32 nf=8), which raises the pair's gm, and the bottom sources xmb1 and xmb2 four units
   (W=32 nf=8), so the folding branch carries 4 I0 at the density of the vbref replica and the bias cell
   is unchanged. The top sources still set the OTA's current (16 I0, 71 uA at tt), and the lower bottom
   current lowers those devices' noise current. The degeneration stays at 6.9 kohm, and MIM loads of
   w = l = 8 um (about 135 fF) sit on fbp and fbn. The top sources now equal the whole tail that one
   input device takes while slewing, so that side's PMOS cascode just turns off, and the slew current
   is 4 I0 instead of 3. The model bench, mdac_step, mdac_loop and ota_dc at every corner on the drawn
   core gave the figures below.

   | corner  | sigma_amp (uV) | sndr (dB) | ota_gain (dB) | mdac_pm / cmfb_pm (deg) | slew (ns) | tau (ns) | settle (mV) | cm_spread (mV) | step_fit (mV) |
   |---------|----------------|-----------|---------------|-------------------------|-----------|----------|-------------|----------------|---------------|
   | tt      | 657            | 57.37     | 65.31         | 82.85 / 88.71           | 7.35      | 9.38     | 0.006       | 1.85           | 0.210         |
   | ss_cold | 583            | 57.95     | 64.90         | 81.84 / 87.14           | 9.22      | 11.37    | 0.014       | 1.32           | 0.233         |
   | ss_hot  | 800            | 56.46     | 60.64         | 82.23 / 90.20           | 4.84      | 8.39     | 0.002       | 2.02           | 0.203         |
   | ff_cold | 633            | 57.63     | 66.39         | 82.76 / 88.98           | 6.60      | 7.28     | 0.003       | 2.23           | 0.252         |
   | ff_hot  | 772            | 56.58     | 63.84         | 83.07 / 89.28           | 4.36      | 7.99     | 0.004       | 2.32           | 0.199         |

   Against item 6, sigma_amp fell from 840 to 657 uV at tt (2.1 dB) and from 1031 to 800 uV at ss_hot
   (2.2 dB), and every corner meets the 56 dB sndr row, the least margin being 0.46 dB at ss_hot. The
   largest tau is 11.37 ns at ss_cold against 12 ns. With ten mismatch samples at tt, mdac_step's
   beta_eff lies from 1.8440 to 1.8454 (step_beta_mc met), and the MDAC offset has a sigma of 5.05 mV
   and a mean of -2.39 mV. ota_dc reads a supply current of 121.2 uA at tt with the bias cell, against
   121.1 uA with three tail units. The OTA and the MDAC core pass DRC and LVS (areas 3,811 and 13,188
   um2). The power row and the offset goal were not run for this item, and the README gives their later CI
   figures.

## 5. Switches (selra_tg)

1. **Parameter named ln.** ngspice read ln as the natural logarithm, so the lengths are named lenn and lenp.

## 6. MDAC core layout (layout/)

1. **MIM pitch.** The kit's MIM generator always adds a bottom-plate via3 and a metal4 strip on one side,
   with metal3 extended 1.66 um. The 1.34 um capm-to-metal3 rule then sets a 7.85 um column pitch, and rows
   6.84 um apart leave room for two metal4 tracks. Each row reaches only two top-plate nets without
   crossings, which set the row pattern Cf, Cs, Cs, Cf.
2. **Metal3 minimum area.** The first build had 36 DRC errors at 0.4 um via landings under the CMFB's
   capacitors (0.16 um2). The pads are now 0.5 um.
3. **Wiring far above the estimates.** X carries about 61 fF a side against the 3 fF estimated (17 fF of it
   the Cf units' own plate-edge coupling), the folding nodes 42 fF and the feedback outputs 41 fF. The
   loop's crossover fell by about 2 (amplify 18.7 MHz at tt, 16.3 MHz at ss_cold, tau 9.5 ns) and the
   margins rose to 82 deg. The plate-edge couplings raise beta from 1.834 (schematic) to 1.843 (extracted,
   tt), which the estimation absorbs.
4. **Blocks of a bench in a kind-analog configuration.** A bench block listed there without a layout fails
   the row ("no layout yet"). The bias, the comparator and the kit inverters therefore enter those
   configurations by spice.include.
5. **Output common mode followed the residue.** In mdac_step at ss_cold the first drawn core's output common
   mode at the end of phi2 ran from 0.840 V with the residue at +0.55 V to 0.861 V at -0.66 V (21 mV over
   the steps after the first conversion, 1.2 mV on the schematic), and the largest residual of the step's
   line was 0.40 mV against 0.01 mV. The CMFB senses the outputs through C1 onto the floating cmfb node, so
   a coupling from one output alone shifts the common mode in proportion to the differential output. fbp's
   side join ran for about 50 um between the vcm and cmfb joins, so fbp coupled 7.11 fF to cmfb against 2.08
   fF from fbn, and carried 41.5 fF against 30.3 fF. In the MIM array the xn tracks shared two gaps with the
   cstp tracks (6.42 fF from cstp to xn, none from cstn to xp), so cstp carried 49.4 fF against 40.6 fF.
   Each feedback output now runs innermost with a vcm join outside it (a second vcm join on the right),
   cmfb's two stubs are repeated open on the right, each X net shares its array gaps only with its own
   side's Cs, and the OTA's rails take the innermost column on both sides. fbp and fbn now carry 37.9 and
   36.5 fF (2.55 and 2.22 fF of it to cmfb), and cstp and cstn 50.3 and 49.2 fF. At ss_cold the spread is
   1.3 mV and the largest residual 0.25 mV, and over every corner they are 1.3 to 2.3 mV and 0.20 to 0.27
   mV. The rows step_cm_spread (5 mV) and step_fit (0.34 mV) hold them. The first drawn core misses both at
   every corner (21 to 29 mV, 0.40 to 0.62 mV).
6. **Step residuals above the schematic's, left open.** After item 5 the drawn core's residuals are still
   3 to 28 times the schematic's (0.20 to 0.27 mV largest against 0.01 to 0.07 mV). They are even in the
   residue. At ss_cold the first steps after the transfer lie 0.24 and 0.25 mV above the line at +0.68 and
   -0.68 V, and the third steps of the other conversions 0.18 and 0.19 mV below it at -0.43 and +0.43 V.
   The same extracted netlist was run at ss_cold with hand edits. Averaging every capacitance with its
   mirror across the two sides left the residuals unchanged (0.177 against 0.180 mV rms), 8 fF more on xp
   alone moved them by 0.01 mV, and removing the OTA's inner parasitics changed nothing. Removing every
   parasitic of X and the Cs top plates reversed their sign (0.119 mV rms), and removing those of the
   outputs and bottom plates doubled them (0.369 mV rms). The cause is therefore not an unequal
   capacitance between the sides, and it is not found yet. The step_fit row (0.34 mV) holds with 21%
   margin at the worst corner (ff_cold).
7. **Output loads.** The two MIM loads of section 4, items 7 and 8, were drawn above the CMFB capacitors,
   capm centres mirrored, each top plate on a metal4 run onto its feedback join and each bottom-plate
   strip on a metal4 run onto its side's vss join, with no DRC error and an LVS match. They were removed
   with the attempts and are drawn again the same way at w = l = 8 um for section 4, item 9, where the
   tail and bottom-source rows of the OTA are eight fingers a device instead of six and ten, each pair
   abutting at the centre line.

## 7. MDAC benches (mdac_loop, mdac_step)

1. **mdac_loop judged the transfer state only where its operating point held.** At ss_cold every operating
   point of the held states failed over to ngspice's transient start, and the transfer state's landed with
   the outputs at 0.05 V. It closed no loop, and the measurement left the state out, although it is the
   least stable one (design review R2). The measurement now fails when any state but reset closes no
   loop, and 1 Tohm from every node to ground gives the operating points a path.
2. **mdac_loop's operating points came from the transient start and had two states.** At the crossing ss,
   -20 C, 1.71 V with low passives the amplify state's point failed again (no loop). Single operating
   points of the bench's deck showed three causes.
   - Newton's method failed on the self-biased bias cell and the comparator's held latch (each alone
     converged only by source stepping), so every point fell over to the transient start, whose default
     10 us leaves the gigaohm nodes (X, the CMFB node, about 10 ms) where the ramp put them.
   - The CMFB node was fed from the bisection's source alone, so the loop was open at DC and the output
     common mode fell 1.5 V within 10 mV of the source, while about 20 pA of gate leakage pulled the node.
   - X was fed from its own output (a DC copy of Cf), which made a positive common-mode loop through the
     input pair. At one source setting the outputs sat at 0.66 V or at 0.85 V depending on the previous point.

   The fix is in the bench only. Node sets hold the bias lines, the latch and the common-mode nodes. X is
   fed from vcm (10 Gohm) with 100 Gohm from its output. The CMFB node is fed half from the outputs (20 Gohm
   each) and half from the source (10 Gohm), so the DC loop is closed and the common mode moves about 1 V
   per volt of the source. Any point that Newton's method still misses gets a transient start of 100 ms,
   and a state whose common mode ends more than 10 mV from vcm writes no record, so the measurement fails.
   Every operating point at the five corners and the four crossings now converges by Newton's method, the
   four states need the same source within 1.2 mV, and the bench runs in about 1.5 min instead of 4.5. The
   transfer state, the worst, reads 81.2 deg at ss_cold and 80.5 deg at the slow crossing, extracted (81.5
   deg before, from the transient start).
3. **A step that did not multiply.** In mdac_step at reltol 1e-3 with gear, one forced step left the
   residue unchanged, and at 1e-4 every step was right. The bench runs at 1e-4 with a 1 ns maximum step
   (a 5 ns step bent the settling tail by about 0.5 mV).
4. **Output common mode after power-up.** Reset cycles pin the outputs, so the common mode settles only
   with the phases running, within 5 mV after 2.5 us. mdac_step runs seven sample cycles before measuring.
5. **The residue moves between phi2 and the next hold** by up to 1.3 mV at tt (2.4 mV at ff, 85 C, 1.71 V),
   depending on the previous decision. beta_eff is therefore taken from held residue to held residue, as
   the converter carries it (0.05 mV residuals against 1.3 mV for the end-of-phi2 fit).
6. **Power-up phase counted as a step.** In 4 of 10 mismatch samples the drivers woke with a reference gate
   high before the first clock. Phases before the first sample are now skipped.
7. **No figure held the common mode.** mdac_step read the output common mode for its notes only, so the
   drawn core's 21 mV spread (section 6, item 5) passed every row. step_post.tcl now prints cm_spread_mv,
   the largest less the least common mode at the end of phi2 over every step after the first conversion,
   and the row step_cm_spread holds it at 5 mV on the extracted core. The first conversion is left out
   because it starts 2.4 us after power-up while the common mode still settles. Over every step the
   schematic read 22.5 mV at ss_hot (0.871 V at the first step, 0.849 V from the second conversion on), and
   after the first conversion 1.0 mV. The later conversions reach residues of both signs up to 0.66 V.
8. **ota_dc held the gain at one common mode.** It swept the outputs around the common mode that the CMFB
   holds, while the converter's moves by up to the step_cm_spread limit. The sweep now runs three times,
   with the CMFB's vcm at 0.85 V, 0.855 V and 0.845 V and the inputs kept at 0.85 V, and gain_min_db is the
   least of the three. It read 58.68 dB at ss_hot on the extracted OTA (at vcm + 5 mV) against 58.72 dB at vcm
   alone. The bench takes 51 to 60 s a corner (21 s at tt with one sweep).
9. **beta_eff is not the chain's radix.** conv's estimate lay from 0.009% below to 0.158% above mdac_step's
   beta_eff on the first drawn core, and 0.105% above it on the schematic at ss_hot (1.833588 against
   1.831655). The cause is where beta_eff is read. Its six normal steps all have D = sign(y) and |y| from
   0.42 to 0.68 V, two of them first steps after a transfer, so beta_eff is the slope of the held-to-held
   line at large residues. The forced pair visits residues of every size below 0.6 V, and its estimate
   follows the line there and the first step's own reference term. The hold shift follows the decision of
   the step just made, so it is part of g below and moves neither figure. For the held-to-held step

       y' = b y + k y^3 + c + g D       (first step after the transfer: g1 in place of g)

   the estimate of a pair is, to first order, beta = b + 3 k <y^2>_pair + 0.67 beta (g1 - g) / g, with
   <y^2>_pair = 0.103 V^2 for the residues that the pair visits (the pair's estimate of a model stage moves
   by 3 k times 0.098 to 0.106 V^2 for k from -0.001 to -0.004 /V^2), while beta_eff = b + 3 k <y^2>_step
   with <y^2>_step = 0.308 V^2. On the schematic at ss_hot mdac_step's steps fit this cubic to
   0.005 mV rms (0.032 mV for the line) with b = 1.833897 and k = -0.002426 /V^2, so

       beta_pair - beta_eff = 3 k (0.103 - 0.308) V^2 = +0.00149  (1.833145 against 1.831655, 0.081%)

   and the forced pair run on the circuit returned 1.833147. The forced pair of the model stage returned
   1.833586 and conv 1.833588. Their last decisions differ from the circuit pair's, and one late decision
   moves a single pair's estimate by about 6e-4. On the first drawn core the common mode's movement with
   the residue (section 6, item 5) bent the line far more at large residues,
   and the first step subtracted 0.13 to 0.43 mV less than the later steps. The pair's own line and first
   step then give conv's estimate within 0.013% at every corner.

   Each run is one forced pair as the estimation runs it (runs/step_pair.sp), with cal-mode samples, D1
   forced to +1 in A and -1 in B, and thirteen later decisions by the comparator, fifteen in all. The runs
   are listed in the table below with mdac_step at the same corner. The pair's line is fitted over its
   later steps. The first step's term is its reference term less the later steps' (negative where it
   subtracts less). The model column is the pair's estimate for that line and first step. The first drawn
   core is layout/ as of commit 25e5a15.

   | core | corner | beta_eff | pair's line | first step (mV) | pair (circuit) | model | conv |
   |---|---|---|---|---|---|---|---|
   | schematic | tt | 1.832523 | 1.833732 | -0.03 | 1.833586 | 1.833586 | |
   | schematic | ss_cold | 1.831666 | 1.832384 | -0.05 | 1.832355 | 1.832355 | |
   | schematic | ss_hot | 1.831655 | 1.833640 | -0.14 | 1.833147 | 1.833586 | 1.833588 |
   | schematic | ff_cold | 1.832587 | 1.832864 | +0.04 | 1.832943 | 1.832943 | |
   | schematic | ff_hot | 1.835598 | 1.834456 | +0.06 | 1.834612 | 1.834612 | |
   | first drawn | tt | 1.841934 | 1.843586 | -0.25 | 1.843807 | 1.843572 | 1.843338 |
   | first drawn | ss_cold | 1.841223 | 1.841061 | -0.13 | 1.841061 | 1.841020 | 1.841064 |
   | first drawn | ss_hot | 1.841474 | 1.844588 | -0.43 | 1.844809 | 1.844368 | 1.844376 |
   | first drawn | ff_cold | 1.842591 | 1.844865 | -0.34 | 1.845475 | 1.844839 | 1.845016 |
   | first drawn | ff_hot | 1.844367 | 1.845648 | -0.25 | 1.846256 | 1.845818 | 1.845688 |
   | repaired | tt | 1.844291 | 1.843870 | +0.09 | 1.843770 | 1.843572 | 1.843765 |
   | repaired | ss_cold | 1.842739 | 1.841422 | +0.00 | 1.841304 | 1.841265 | 1.841507 |
   | repaired | ss_hot | 1.844957 | 1.845119 | +0.05 | 1.844809 | 1.844809 | 1.844803 |
   | repaired | ff_cold | 1.846150 | 1.845404 | +0.21 | 1.845366 | 1.845244 | 1.845230 |
   | repaired | ff_hot | 1.847594 | 1.846103 | +0.18 | 1.846256 | 1.846063 | 1.846252 |

   On the schematic the gap is +0.08% at ss_hot and -0.05% at ff_hot, where the line bends up (k > 0). On
   the repaired core the pair lies 0.008 to 0.078% below beta_eff. The slope at mdac_step's large residues
   is now above the pair's line, and mdac_step's first steps carry the even error of section 6, item 6
   (its cubic fits leave 0.13 to 0.18 mV rms there). conv on the repaired core, at the deck's numerics
   (section 9, item 10), lies within 0.011% of the circuit pair at every corner. The model of the converter
   must therefore carry the stage as the cubic above with the first step's own reference term, not one
   beta_eff. Each of the commands below runs in 2 to 2.5 min a corner from the project root.

       signoff sim runs/selra_pairs.toml step_pair --corner ss_hot [--schematic]
       signoff sim signoff/selra.toml mdac_step --corner ss_hot --samples 0 [--schematic]
       tclsh runs/step_pair.tcl -step build/signoff/selra.sim.mdac_step/spec/mdac_step/ss_hot

   The first gives the pair's figures (beta_pair, beta_later, ref_first_excess_mv, beta_model_first) and
   each step in its notes. The last fits mdac_step's record with the cubic and prints the pair's estimate
   of that stage (beta_model_step). For the first drawn core, the two layout scripts of commit 25e5a15 are
   built into their own folder and a copy of signoff/selra.toml names that folder in its layout keys.

10. **mdac_step on the retimed controls depends on its power-up state.** The bench now drives run1, samp1,
   step1, cal1 1 ns after a rising edge and run2, step2, rst2, d2 1 ns after the falling edge of the same
   cycle, as the controller's registers do. On the first drawn core at tt beta_eff moved from 1.841934 to
   1.841890 (-24 ppm). The removed latch inputs had loaded phi1 and phi2 with about 5.3 fF and clk with
   3.5 fF, and with those loads put back as capacitors beta_eff read 1.841936. A run that started rst2 at 0
   rather than 1 moved beta_eff by +92 ppm, so the phases before the first sample matter, and rst2 starts
   at 1, the controller's reset value. The bench's run time fell from 90 to 63 s at tt.

## 8. Controller (rtl/) and the d_cosim top

1. **force is a Verilog keyword.** The forced-decision port was force_d1. The forced value now reaches the
   DAC in d2, and the signal inside the controller is named forced.
2. **Inputs pass through x in d_cosim.** ngspice's Icarus interface sets a changing input to x for an
   instant, so 0 -> x -> 1 is two rising edges. The d_cosim top copies each input into a register that
   takes only 0 and 1.
3. **Engine too large for the flow (design review G2).** Three chained 39 x 18 multiply-adds a clock mapped
   to 14,513 sky130_fd_sc_hd cells in Yosys alone, and the flow's own mapping had not finished after 20
   minutes. The engine now makes one multiply-add a clock on a word of SW + 17 bits, and at least 22 (22 at
   M = 8). e saturates at 2^SW, above 2^(SW-1) / (beta - 1), where its sign can no longer change, so the
   word holds no integer bits for e(1.95) of 64 pairs. The search halves the window between d = 2^14 (2 -
   beta) = 4915 and 820 (1.700012 and 1.949951, the grid points nearest inside 1.70 to 1.95) twelve times
   to one step of 2^-14 and returns the step's centre, which lies within 2^-15 of any root in it. An end
   that no halving moved is evaluated after the halvings, so a search takes 170 clocks, 184 when an end is
   evaluated and 183 without a bracket (87 before). The weights take 55 clocks (36 before), each from two
   12-bit products with rho = (beta - 1) / beta found to 2^-25 in 24 division steps. tb_est_exact holds
   145 cases at M = 1, 8 and 64 within 2^-14 of the root that the bench finds in real arithmetic.
4. **A test passed for the wrong reason.** tb_reset requested an estimation at a fixed cycle that, with
   M = 8, fell inside the start-up estimation, and its checks passed on that one's busy signal. Each step now
   waits for the controller's status.
5. **Reset raced the clock.** The deck released reset at 1.000 us, when the clock also rises. At ff_cold
   the clock crossed the bridge's threshold first and the controller started a cycle later than at the other
   corners. Reset and the conversion request now rise mid clock-low (0.4 us after the supply passes 90%).
6. **A stop hung on an input.** With CAL_AT_RESET = 0 the end of the start-up wait chose between an
   estimation (phases run) and BETA_DEF's weights (phases stop) by the cal input. Once run2 is registered
   on the falling edge, it would have read cal half a cycle before the rising edge that acts on it. A
   request that changed in between would drop one phi2 of a running sequence, or leave run2 high after
   run1 fell (the runt phi2 of a stop). BETA_DEF's weights now load first and the request waits in
   cal_pend. Both stops (after the last pair, before the default weights) are decided from registers alone
   (halt), which the falling edge and the next rising edge share.
7. **A phase monitor that looked only at falling edges.** The first J3 monitor of ctrl_tb sampled run1
   and run2 at falling clock edges, so a run2 that stood high alone during the first half of a cycle went
   unseen. The monitor now watches both requests at every change, and the bench checks it against two
   wrong run2 signals that it builds itself.
8. **ctrl_tb's parser cases lost in a clean clone.** They were first written as .log files, which the
   repository ignores. They are .txt files now.
9. **Acceptance margin at the low end of the window.** On a front end whose step line has beta 1.705,
   ctrl_tb's accepted beta lies 8.7e-4 from the slope of the front end's own calibration steps, 11% inside
   the 2^-10 agreement rule. The gap is the quantisation of one noiseless pair, which repeats in every
   pair, so a larger M does not shrink it. Against the step line's beta_eff, as mdac_step defines it, the
   gap is 1.45e-3. Near 11/6 the same gap is a few 1e-4.

10. **The narrowed controller still over 4,000 cells.** The first narrowed engine, with words of 25 bits and
    the values at both ends of the bracket kept for a chord after 11 halvings, came with the rest of the
    controller to 5,195 cells in the flow's synthesis. Three parts stood out. The fifteen pair sums were
    updated side by side at the end of each pair conversion (449 cells). The ends' values and their sum
    took about 300 cells. The decoder's 255 weight bits took a flip-flop with reset and a multiplexer each,
    because the kit has enable flip-flops only without reset. The pair sums now turn past one adder at each
    decision, so that they are in order again after the fifteenth. A twelfth halving replaced the chord.
    The weights and the controller's own copies of the estimates are registers without reset. The
    controller is 3,496 cells in the flow's synthesis and 3,843 in Yosys alone at M = 8 (make cells).
11. **Weights without reset decoded to x.** conv_ctrl.sv records what every conversion decodes to, and the
    cal conversions before the first weights decoded to x, which conv_post.tcl refused, so conv failed at
    tt. Until the last of the first set is in, the decoder now reads its weights as zero (w_in), as the
    reset left them, and those conversions decode to 2048 again.
12. **Tests held the former engine's figures.** The search's 87 clocks, the weights' 36, estimates within
    2^-16 of the root (tb_est_paper, tb_est_r1pair, tb_agree) and the sequence lengths built from them
    (tb_warm, tb_noncal, tb_pairs, tb_conv_ctrl) were written for the former engine. Those checks now hold
    the new figures and the 2^-14 of the narrowed plan. In tb_agree, case 10's estimates lay 2^-10 + 2^-16
    apart and now lie 68 units (2^-10 + 2^-14) apart, the least step past the agreement rule on the new
    grid, with the same codes. tb_pairs' engine case with its root at 1.500278, now below the window,
    checks that no bracket is found. Its case with every S_n at +64 checks that e saturates and gives no
    bracket, where it read the engine's end value before.
13. **The longer search costs conv time.** The searches and the weights add 185 stopped cycles to conv, which
    is now 256 active and 400 stopped cycles (164 us). At tt on the extracted core conv took 540 s before
    and 575 s after on one thread, with the same figures (err_lsb 0.1912 LSB, power 0.222 mW, beta
    1.844574). The second run had the flow beside it on the machine.
14. **A falling-edge control late at the slow corner.** The flow's first run held run2, step2, rst2 and d2
    to one budget of 2.8 ns from the clock pin, from clk_timing's 3.24 ns at ff_cold, at both corners. On
    ss_100C_1v60 rst2 came 0.21 ns late (1.47 ns of clock tree, 1.14 ns of flip-flop, 0.23 ns of output
    buffer and 0.25 ns of uncertainty). clk_timing gives 3.75 ns at ss_hot, where the same kit path takes
    at least 0.85 ns, so the slow corner's budget is 3.6 ns. flow/sta.tcl times each corner in its own
    session with its own budget, and a session with both corners, as in the flow, keeps the tighter one.
15. **Routing counted twice.** ctrl_flow first required the flow's count of routing violations once in its
    record. A run at 35% utilisation routed again after an antenna repair and recorded the count twice,
    and its last one is the final. The bench now takes the last count and checks it against the markers
    of the routing report.
16. **The flow past its 15 minutes.** The second run of the bench took 15.5 min (932 s) on one thread with
    another flow beside it. Pin access ran three times for about 2.2 min each, once in global routing and
    once in each detailed routing pass, because one net broke the antenna rule after detailed routing and
    was routed again. The detailed router also started from 1,629 conflicts and needed five iterations. Global
    routing now keeps 45% of each layer's tracks back (flow/fastroute.tcl, 20% in the platform), which
    cut the conflicts to about 1,220, and nets within 30% of the antenna rule are repaired after global
    routing (flow/post_grt.tcl), so that the second pass is seldom needed. The bench then took 12.2 min
    (733 s). Reusing global routing's pin access in the detailed router (-no_pin_access) saved 2 min a
    pass but stopped the second pass on an antenna diode's guide (DRT-0218), so it is not used.

## 9. Whole converter (conv)

1. **A held latch flipped in one time step (trapezoidal rule).** In the ss_hot run the phi2-side decision
   latch of selra_swdrv (a kit dlxbp_1, gate low) fell from 1.71 to 0.06 V in one 0.45 ns step and rang
   from point to point. The reference switches flipped in mid-phase and the estimate read 1.844772. At
   ff_cold the StrongARM's held state swapped the same way. With gear, the same window (to the end of the
   first pair) decided 011101110100111 as the damped trapezoidal rule (xmu 0.4) did, and at ff_cold gear
   and xmu 0.4 decided the same pair. Over a whole run xmu 0.4 was one code off at ff_cold, so gear is used.
2. **The same flip with gear, at every maximum step.** With the extracted core at ss_cold, the same latch
   (gate low, input low) jumped from 0 to 1.6 V in one 0.42 ns step taken after a 3.6 ns step in a quiet
   stretch. The reference switches turned on in mid-phi2, the first pair's B conversion read
   011110001000000 against 011110001001000 and the run ended with cal_err. A 4 ns maximum step held that
   latch, but in the next whole runs the same latch flipped at ff_cold (+0.68 V read 4095, all decisions
   +1) and at ss_cold (+0.12 V read 2439), identically at 4, 2 and 1 ns and with 1 fF added on every node.
   A latch of the same kit cell alone, held for 3 us at ff_cold, did not flip. The cause is the charge
   tolerance of the truncation check. ngspice's default of 10 fC exceeds the whole charge swing of the
   cell's storage node (about 5 fC), so a node that jumps in one step is never rejected. With 1 fC
   (chgtol 1e-15), and with reltol 1e-4 instead, every one of the ten conversions of a whole ff_cold run
   decided the same fifteen decisions, both estimates were the same, and the ss_hot window to the end of the
   first pair decided the same codes. The deck runs gear, a 4 ns maximum step and chgtol 1e-15. chgtol 3e-15
   with a 20 ns maximum step was 1.4 times faster and decoded every level the same, but one conversion at
   ff_cold and one at ss_cold differed in their last decisions from the chosen setting, so it was not taken.
   chgtol 1e-16 was 3.3 times slower than the default.
3. **Tolerances that looked free were not.** With any XSPICE device ngspice sets trtol to 1 ("Reducing trtol
   to 1 for xspice 'A' devices"). Restoring 2 (`set xtrtol`) cut the time points by 22%, but over a whole
   run at tt the 0 V conversion decided 100010000000000 (value 2027 against 2048) and err_lsb read 10 LSB.
   reltol 2e-3 broke a forced conversion at ff_cold (110000000000000). The damped trapezoidal rule (xmu
   0.4) read 111.8 LSB at ff_cold with the extracted core. None of them is used. The first xtrtol run was
   made before the 1 fC charge tolerance. Run again with it and with trtol back at ngspice's default of 7
   (`set xtrtol=7`, eight runs at once on eight cores), conv took 979 to 1,117 s against 1,624 to 1,798 s
   for the deck as it stands (1.6 times faster), ss_hot and ss_cold read the same figures, but tt read 8.6
   LSB (estimates 1.8429 and 1.8438 against 1.8433 twice), ff_cold 26.6 LSB in the recovery from the
   negative overload, and ff_hot ended with cal_err. It is not used.
4. **KLU crawled at ff_cold.** With KLU, Newton took 24 iterations a time point at ff_cold (5.8 with the
   default solver) and 2 us took 96 s against 26 s. At ss_hot KLU was 25% faster. The deck then kept the
   default solver, so that no corner depended on KLU's pivoting. Since the retiming (item 9) KLU no longer
   crawls. A whole run at ff_cold took 552 s with KLU and 668 s without, with the same time points (four
   runs at once), and the deck uses it.
5. **What moves after the start-up wait and after a stopped search (F3).** A run at ff_hot with a 64-cycle
   wait and 40 resume cycles, read at the end of phi1 of every cycle, gave the table below.

   | quantity | after power-up | during an 88-cycle stop | after resuming |
   |---|---|---|---|
   | bias lines (vbn, vbnc, vbp, vbpc, vbref, vbcmp) | settled within 1 cycle (0.1 mV) | unchanged | unchanged |
   | references (vcm, vrefp, vrefn) | vcm 2.9 mV high, back within 0.1 mV by cycle 25 | unchanged | unchanged |
   | CMFB node | from 0.32 V to within 1 mV by cycle 24, 0.1 mV by cycle 33 | moves 0.1 mV | back to its reset value within 0.7 mV in 4 cycles |
   | X common mode (floating while stopped) | reset every phase | rises 1.1 mV | reset in the first cycle |
   | output common mode (floating while stopped) | pinned by the reset switches | rises 1.4 mV | reset in the first cycle |

   Every conversion takes the CMFB node from its reset value (0.5910 V) to its conversion value (0.5935 V)
   within its first cycle. With one WARM conversion and with none, the pairs decided the same codes and gave
   the same estimate at tt (1.833588, schematic) and at ff_hot (1.834610), and the two estimations of a run
   gave the same pair codes at tt and ff_cold. The start-up wait stays at 24 cycles (twice the bias and
   common-mode settling that bias_startup measures) and RESUME at 4 cycles. The bench runs without a WARM
   conversion, and the controller's default keeps one.
6. **Run time before the retiming.** A whole run was 258 active and 213 stopped cycles (118 us). At tt with
   the default charge tolerance an active cycle took about 420 time points and a stopped one 106 (the 4 ns
   maximum step). In an active cycle about 330 points fell in the 40 ns around the clock's two edges, where
   each of the eight phase edges switched a dozen kit gates and the switches they drive. About 70% of the
   time was device evaluation (roughly 450 MOSFETs, half of them in the switch drivers' kit latches and
   gates) and 20% matrix factoring, and the truncation check rejected 28% of the time points taken. The
   1 fC charge tolerance (item 2) multiplied the time by about 1.6. The attempts below were each measured
   on whole runs.
   - Fewer active cycles, with no WARM conversion in the bench, ten conversions, two estimations of one
     pair, and the start-up wait and RESUME sized from item 5, are in the deck.
   - Quiet stopped cycles, with the clock generator holding its phases while run is low (106 points a
     stopped cycle against 420 an active one), are in the deck.
   - Looser numerics (trtol 2 and 7, reltol 2e-3, the damped trapezoidal rule, chgtol 3e-15 with a 20 ns
     maximum step, and KLU, items 2 to 4) each changed codes at some corner or were slower, and none was
     used then. KLU is used since the retiming (item 4).

   The best figures came from CI on a clean clone of the landed main, with five conv runs at once on eight
   cores. conv took 27 to 31 min a corner (1,622 to 1,863 s, about 147 CPU-minutes for the five), and the
   whole CI run (install, build, the three sign-offs and make test) 198 CPU-minutes. A later CI run on the
   same kind of machine took 32 to 36 min a corner and 226 CPU-minutes. The budgets are 12 min a corner and
   100 CPU-minutes, and both stood on the pending list. On a machine with two cores the sign-off would have
   needed about 113 min of the 120 at which such a CI run stops. What was left was the circuit itself, in
   which the switch drivers' kit latches and gates, half of the devices, set the points around each edge.
   Item 9 removed the latches.
7. **beta of the chain against one step.** On the first drawn core conv's estimate lay 0.07 to 0.16% above
   the held-to-held slope that mdac_step measures at tt, ss_hot, ff_cold and ff_hot, and 0.01% below it at
   ss_cold. The cause is where beta_eff is read (section 7, item 9). It is the slope of the step's line at
   large residues, while a forced pair follows the line over smaller ones. On the repaired core conv's
   estimate lies 0.010 to 0.069% below beta_eff (conv in CI against mdac_step, both extracted), and the G3
   goals hold the difference within 0.25%.
8. **MDAC offset after extraction.** Its sigma over 10 samples rose from 4.55 mV (schematic) to 7.04 mV
   (extracted), and with the comparator the mean plus three sigma was 25.6 mV against 32 mV. After the H3
   repair (section 6, item 5), 30 samples on the extracted core give 6.16 mV, mean +0.03 mV (doc/step_mc.md).
9. **Kit latches out of the analog netlist.** The eight kit latches of selra_swdrv and selra_clkgen carried
   890 of conv's 3,023 equations, and their storage nodes, which swing about 5 fC, forced the 1 fC charge
   tolerance of item 2. The controller now drives every control from its own registers (run1, samp1,
   step1 and cal1 at the rising edge, run2, step2, rst2 and d2 at the falling edge). selra_swdrv is phase
   gating of kit gates and selra_clkgen holds no latch, which leaves 2,115 equations. At the landed 1 fC
   tolerance and 4 ns step a whole run then took 994 to 1,134 s a corner on the first drawn core (five at
   once, with other simulations on the machine), against 27 to 39 min before, so the retiming alone is
   worth about 1.8 times.
   err_lsb read 0.38, 0.13, 0.32, 0.62 and 0.62 LSB at tt, ss_cold, ss_hot, ff_cold and ff_hot (0.38,
   0.13, 0.32, 0.62 and 0.40 with the kit latches), and beta lay within 0.00014 of the landed estimates.
10. **Numerics chosen again by whole runs.** With no kit latch left, conv ran at every corner at six
   settings, five runs at once, and each was compared with the tightest (1 fC, 4 ns) on decoded 12-bit
   values and estimates (doc/numerics.md, on the first drawn core, from make numerics). The default 10 fC
   with a 4 ns step held at every corner, with values within one code and estimates within 2^-10 (0.0002
   at tt), and only the last decisions of a few conversions different. A 20 ns step with 10 fC failed at
   ff_cold. The eleventh decision of the first A conversion moved, the two single-pair estimates then
   differed by 0.00105, more than 2^-10, and the run ended with cal_err. trtol 7 ran in 7 min but moved a
   value by 105 codes at tt and failed the estimation at ff_cold. KLU with 10 fC and 4 ns took the same
   points as without, held at every corner and cut the factor time by 43% (552 against 668 s in all at
   ff_cold, four runs at once). The deck runs gear, the default tolerance, a 4 ns maximum step and KLU. On
   the repaired core (doc/numerics_repaired.md) this setting again held at every corner against 1 fC and 4
   ns, in 453 to 507 s a corner against 967 to 1,066 s, five at once with two other simulations on the
   machine. In every one of these runs the comparator's NOR latch, which holds each decision on about 5 fC
   from the rising edge to the falling edge, kept its state, and no decoded value moved by more than one
   code.
11. **Run time after the retiming.** A whole run is 256 active and 215 stopped cycles (118 us). At tt on
   the repaired core (doc/numerics_repaired.md) ngspice took 124,163 accepted and 39,606 rejected time
   points (24%) over 2,115 equations, with 3.6 Newton iterations a point. A stopped cycle takes about 63
   points (the 4 ns step) and an active one 430, most of them around the eight phase edges. Device
   evaluation took 69% of the 487 s, factoring 15%, solving 4% and the truncation check 3%. In CI on a
   clean clone (eight cores, five conv runs at once beside the other benches) conv took 452 to 521 s a
   corner over two such runs, and the whole CI run 768 and 794 s and 89.6 and 92.8 CPU-minutes (the second
   5,520 s user, 49 s system). These runs met the budgets of 12 min a corner and 100 CPU-minutes, and on a
   machine with two cores the same work would need at least 45 min. They came before the model bench,
   whose runs took the last CI run to 153.7 CPU-minutes (README, section 2), and the CPU budget stands in
   signoff/pending (signoff_cpu).
12. **A full-scale level clipped under mismatch.** In the three-sample run of `make conv_mc` on the
   lower-noise OTA, sample 1 read 1.26 LSB against 0.16 LSB for the other two. Its 0 V level read 2114
   instead of about 2048, an input-referred offset of 66 codes (22.6 mV), so the +0.68 V level reached 4095
   and clipped. err_lsb then takes its line through a clipped point. The six levels lie within 0.6 codes
   (0.15 LSB) of the line through the 0 V level with the slope of the -0.60 and +0.60 V levels. The offset
   is this draw's sum of the sampling and MDAC offsets (the MDAC's alone has a sigma of 5.7 mV over 30
   samples in `make step_mc`). In column readout the correlated double sampling of the reset and signal
   levels removes it. The bench's full-scale point was kept, since the row is met, and the clipping is
   recorded here.
13. **A wrong comparator decision beyond the negative full scale.** In the CI run with the narrowed
   engine, conv at ff_cold read code 138 without the over-range flag for the -0.75 V level, where the other
   corners read 0 with the flag. The run was repeated at ff_cold with the comparator's inputs and output
   saved (the same figures came back). In that conversion the residue at the strobe was -0.750, -0.791 and
   then -0.867 V, because an input beyond full scale drives the residue away from zero, and the comparator
   decided -1, -1 and then +1. The wrong third decision sent the residue to the negative rail (-1.8 V), so
   every later decision was -1 and the 15 decisions were not all equal. q did not rise at the strobe. It
   stayed low, as for a -1, and rose 8.6 ns after the strobe, 2 ns before phi2e fell, with the inputs
   still at -0.867 V. So the latch first took the right state and then turned. The comparator alone at
   ff_cold, fed static differential inputs from -0.75 to -1.6 V and of +0.87 and +1.1 V through 2 kohm a side
   around 0.848 V (a deck run by hand on conv's ff_cold header and netlist), decided every one of them
   right within a nanosecond. What turns the held decision in the converter (kickback from the OTA at
   the rail, the drivers' edges at the end of phi2, or the numerics) is not yet known, because the
   comparator's internal nodes were not saved in conv. The earlier CI runs read 0 at every corner, and
   their residues were not saved.
   The rows conv_clip_lo and conv_ovr_lo, on conv's existing figures, now hold both ends at every corner,
   and the two low-end rows stand in signoff/pending.
   Item 14 gives the cause.
14. **The held StrongARM turned within one time step (the cause of item 13).** A third run of conv at
   ff_cold saved the comparator's internal nodes, the MDAC outputs, the strobe, phi2e and the supply, and
   read code 138 again. The strobe rose at 140.7506 us and the StrongARM decided -1 within 0.5 ns: one
   output at 1.89 V, the other at 0 V, the preamplifier's outputs and the tail node near ground, q low.
   In the quiet held state the time steps grew from 0.9 to 1.5 to 2.2 ns. Then one step, from 140.7582 to
   140.7587 us, took the two outputs to 0.83 and 1.09 V, the preamplifier's outputs to 0.21 V, the tail to
   0.08 V and one internal node to 1.913 V, above the 1.89 V supply, while no node outside the comparator
   moved (MDAC outputs 0.414 and 1.281 V, strobe 1.89 V, phi2e still high, supply 1.89 V). From there the
   latch regenerated the other way and q rose at 140.7592 us, 2.0 ns before phi2e fell. A latch with its
   inputs, clock and supply unchanged has no reason to leave its state, so the solver accepted a point near
   the latch's metastable point after a long step. The outputs hold about 6 fF and swing about 11 fC, near
   ngspice's default charge tolerance of 10 fC, so the truncation check did not reject the jump. It is the
   class of the kit latches of items 2 and 9, and the risk that design review J2 named for the comparator's
   NOR latch, met in the StrongARM itself. The fix belongs in conv's numerics, not in the comparator, whose
   held state is a static one. Attempts, each a whole run at ff_cold:
   - 1 fC and a 1 ns maximum step read 0 with the flag (err_lsb 0.16 LSB) in 15.8 min against 8.1 min for
     the deck's setting, two runs at once; too slow to keep.
   - With KLU, beside each other on the machine (doc/numerics_overload.md): the deck's 10 fC and 4 ns read
     138 again (142,452 accepted and 40,034 rejected time points), and its second estimate lay 0.0013 from
     the tightest setting's, beyond 2^-10. 10 fC with a 2 ns step read 0 with the flag (219,508 points in
     all). 3 fC with a 4 ns step read 0 with the flag (242,966 points in all). 1 fC and 4 ns, the
     reference, read 0 with the flag (311,171 points in all).
   The 2 ns step decided right only because its steps fell elsewhere, and 3 fC lies below the outputs'
   swing, so that the truncation check sees such a jump. 3 fC with a 4 ns step was run at the other four
   corners too and held at all five against 1 fC and 4 ns (values within one 12-bit code, estimates within
   2^-10), with codes 1023 and 0 and both flags at every corner. It takes about 1.33 times the time points
   of the default. The deck runs gear, chgtol 3e-15, a 4 ns maximum step and KLU, and conv_clip_lo and
   conv_ovr_lo left signoff/pending.
15. **conv past its time limit.** The first CI run with the 3 fC tolerance, on a clean clone on a machine
   slower than the one that measured 7.6 to 8.5 min a corner, stopped conv at its 30 min limit at every
   corner, with 144 to 152 of the 164 us done. On the same run the model bench's runs took 277 to 370 s
   against 92 to 110 s in the CI run before, and the flow 1,165 s against 637 s, so the machine was two to
   three times slower, and the tolerance adds about a third to conv's time points. With the limits raised,
   the next CI run on the same machine took 1,944 to 2,252 s a corner for conv, 234 to 352 s a run for the
   model bench and 1,264 s for the flow, 67.5 min in all and 369.5 CPU-minutes for the three sign-offs, every
   sign-off PASS. The limits stand at twice the longest of these: conv 75 min, the model bench 15 min and the
   flow 45 min. conv's 12 min a corner and the 100 CPU-minutes stand in signoff/pending (conv_runtime,
   signoff_cpu). On two cores of such a machine the sign-offs would take about 185 min, past CI's 120.

## 10. Real-number model (model/)

The model runs the unchanged controller on a real-number front end (model/selra_afe.sv). Each step solves
the charge equation at X,

    y' = y + (beta_c - 1)(ys - h_k D Vref) - (beta_c + p) G(y') + (1 + p) G(y) + c0

with ys the voltage that Cs tracked (y plus its tracking noise), then applies slewing and the linear tail
over the amplify phase. The finite gain of the transfer phase is left out. It is a linear gain error of
the whole converter, which the endpoint line of the INL and the two-point line of err_lsb remove. G is
interpolated linearly between the OTA points and extended along the end segments.

1. **The hold-phase term.** In the hold phase the OTA holds y with X at -G(y), and that charge is still on
   Cf and Cp when Cs is switched onto X. For a linear OTA of gain A0 the charge balance Cf y' + (Cf + Cs +
   Cp) y'/A0 = (Cf + Cs) y - Cs D Vref + (Cf + Cp) y/A0 gives the held-to-held slope (A0 beta + 1 + p)/(A0
   + beta + p), which for p = 0 differs from the textbook A0 beta/(A0 + beta) by 1/(A0 + beta). An ngspice
   run of an ideal flip-around stage (tests/cases/model/flip_around.sp, with a VCVS of gain 1000, Cs 5 pF,
   Cf 6 pF and ideal switches) gave a slope of 1.830976482 on two successive steps, against 1.830976543
   from the model and 1.829978373 for the textbook. The model's test compares the two within 1e-5 and
   holds the difference from the textbook at 1/(A0 + beta) within 1e-5 for A0 of 1000 and 300, so a model
   without the term fails.
2. **The ideal stage lost charge in ngspice.** With 1e15 ohm open switches the two plates of Cs, which float
   between the phases, made the matrix singular, and the first residue came out at 1.253 V instead of
   0.582 V. The open switches are 1e12 ohm, which leaks about 1e-7 of Cf's charge over the run.
3. **Icarus reads "\r" in a comparison as the letter r.** The parameter reader split "corner" into "co" and
   "ne". The word splitter compares character codes.
4. **Icarus 13 crashes on a string method of an array element.** words[1].atoreal() and .atoi() ended
   vvp with a segmentation fault. The word is passed through a function argument (to_real) or copied
   before $sscanf.
5. **The first whole run took 35 s.** The idle controllers of the other runs still evaluated their reset
   branch at every clock edge, and the stage searched the OTA table twice per Newton pass. Each run now
   has its own clock in the top, enabled while the clock is low, and the implicit equation is solved on one
   segment of G at a time, which is exact within a segment. The run on the tt test case took 21.8 to
   22.8 s of one core, with 16 ramp conversions per LSB (16,466 conversions) after the 4,096 of the sine.
6. **The ramp missed an end code under mismatch.** A ramp to +-0.7035 V (2.5 LSB past full scale) never
   reached code 0 or code 1023 in 4 of the 10 mismatch samples at tt, where the MDAC and comparator offsets
   move the transfer by several LSB, and the INL measurement refused the record. The ramp now runs to
   +-0.725 V (18 LSB past full scale, about three sigma of the offsets), 16,970 conversions.
7. **The model bench ran over its 30 CPU-minutes.** In CI its 15 runs took 113 to 142 s each, 31.6 min in
   all. Of a run, the step took 49 to 56 s, the OTA transfer 21 to 23 s, the comparator 16 to 18 s, the
   noise 2 to 22 s (the CMFB bisection's operating points, some by gmin stepping) and the model 23 to 24 s.
   The ramp now has 8 conversions per LSB (8,485, INL read to 1/8 LSB, 0.1756 against 0.1925 LSB at
   ss_cold at 16 and 8), the OTA sweep 13 levels 0.12 V apart, and the bisection 14 halvings (73 uV of the
   source). The comparator deck stops after the passes that give the offset. Alone on the machine a run at
   tt then took 114 s (step 60, OTA 21, comparator 14, noise 6, model 14), so the 15 runs take about 28.5
   CPU-minutes. In the next CI run, beside conv and the other benches, the
   runs took 113 to 175 s of wall time each (33.7 min summed), because more runs than cores were at work.
8. **The beta agreement and its parts.** The model bench prints its beta from conv's noiseless sequence
   and splits it from the designed 11/6 into four parts, each the change of the slope of the line that the
   forced pair's own steps follow. The first is the fitted capacitor ratio with the extracted parasitics
   and the reference terms (ideal OTA, full settling), then come the OTA's transfer and the settling, and
   the last is the pair's quantisation (its estimate less that slope). The table below gives the CI run of
   the lower-noise OTA (section 4, item 9) at each corner, in % of 11/6, with conv's beta on the extracted
   core beside it.

   | corner | conv | model | model - conv | parasitics | gain | settling | quantisation | beta_eff | M = 8 with noise |
   |---|---|---|---|---|---|---|---|---|---|
   | tt | 1.844574 | 1.845795 | +0.066% | +0.731 | -0.065 | -0.000 | +0.015 | 1.844850 | 1.845551 |
   | ss_cold | 1.841949 | 1.843323 | +0.075% | +0.606 | -0.067 | -0.001 | +0.006 | 1.842961 | 1.843018 |
   | ss_hot | 1.845596 | 1.846481 | +0.048% | +0.784 | -0.083 | -0.000 | +0.015 | 1.845621 | 1.845993 |
   | ff_cold | 1.846359 | 1.847809 | +0.079% | +0.843 | -0.061 | -0.000 | +0.007 | 1.847172 | 1.847626 |
   | ff_hot | 1.847137 | 1.848709 | +0.085% | +0.906 | -0.068 | -0.000 | +0.001 | 1.848390 | 1.848404 |

   The goals beta_agree_*_pct hold the model within 0.2% of conv, and the worst is 0.085% at ff_hot. The
   model lies 0.02 to 0.05% above the step's beta_eff, which it is fitted to, and conv 0.00 to 0.07% below
   it. The model's stage bends only through the OTA's transfer, whose gain falls at large swings, so its
   pair follows a slope a little above the large-residue line. The drawn core's residuals (section 6, item
   6, fit_rms_mv 0.13 to 0.16 mV against the model stage) bend the other way and are not carried. Settling
   adds nothing at this phase length (tau 7 to 11 ns in 129 to 134 ns). The M = 8 estimate with noise lies
   0.010 to 0.026% below the noiseless one at every corner.

9. **A count raced its readers.** selra_model_case.sv counted published results with a blocking
   assignment at the clock edge where tb_noise and tb_g3 read the count to file each result. Which block
   ran first was Icarus's choice, and after a change to the controller's RTL the count moved first, so
   tb_noise lost its first code (x) and tb_g3 its last. The count is now a nonblocking assignment.

## 11. Model bench (benches/model.tcl)

The command bench `model` simulates the blocks on transistors at its corner and sample, writes the model's
parameter file, runs the model and measures its records. The block simulations run one after another in
the run's folder, each from a committed deck that includes the run's header, its netlist and
cells/selra_adc.spice. The parameters are taken as the table below lists.

| parameter | deck | how it is measured |
|---|---|---|
| step lines, beta_eff | benches/mdac_step.sp as it stands | The normal steps of step_post.tcl's procedures, each a held input, a decision and a held output, flagged first when the phase before it is the sample transfer. beta_eff is the slope of step_post's held-to-held line. |
| phase_ns, slew_ns, tau_ns, slew_step_v | the same record | The median step phase, and of the two stretched steps the one with the lower S / (slew + tau), with its slewing time, time constant and size. |
| ota lines | benches/model_ota.sp | ota_dc's circuit in one sweep of 13 output levels from -0.72 to +0.72 V, each level's vcm on the line cm = cm0 + s y fitted to mdac_step's common mode at the end of phi2 (steps after the first conversion), the settled output and input averaged at three phase ends. |
| comp_offset_mv | benches/comp_offset.sp up to its offset | The offset_mv of its first two passes. |
| sigma_samp_uv | benches/model_noise.sp (a) | .noise of one side with the 1 kohm column source, both input switches onto one bottom node, 11 MIM units and the X switch to vcm, rms across the 11 units over 1 kHz to 10 GHz, times sqrt(2). |
| sigma_track_uv | benches/model_noise.sp (b) | .noise of one side with Cs (5 units) on a 50 ohm source through its output switch and its top plate on vcm, rms across Cs, times sqrt(2). |
| sigma_amp_uv | benches/model_noise.sp (c) | .noise of the drawn selra_mdac in the amplify state (its extracted OTA, Cf in feedback, Cs on the references, the CMFB in phi2, the comparator on the outputs), differential output rms. |
| cp_over_cf | extracted netlist and deck (c) | The capacitors on xp and xn of the extracted selra_mdac except those to the same side's Cf bottom plate and Cs top plate (the xp-xn coupling counted twice), plus half the input pair's cgg from the operating point of deck (c), over 300 fF. |

The noise figures are estimates from .noise, because ngspice has no periodic noise analysis. Note that the
held OTA's own noise during tracking is not in sigma_track_uv, since network (b) drives Cs from a source.
At tt the block simulations took 52 s (step), 21 s (OTA), 15 s (comparator) and 19 s (noise).

1. **.noise made no plot and printed no error.** With the output written as `v(a, b)` and a source that had
   no AC value, ngspice ran each .noise, made no plot, wrote no spectrum and ended with exit code 1. Each
   input source now has `ac 1` and the output pair has no blank. The bench fails on a non-zero exit code
   and on a missing or short spectrum.
2. **Density plots were not at fixed names.** `setplot noise1` found no plot after the operating points
   of the CMFB bisection. Each .noise leaves its totals plot current, so the deck takes the density plot
   with `setplot previous`.
3. **Kit poly resistors cannot bias the amplify state.** X and the CMFB node need DC paths of 10 to 100
   Gohm. A res_high_po of that value is some 10^7 um long, and the kit's model puts its poly-to-substrate
   capacitance (hundreds of pF) on X. Deck (c) uses mdac_loop's paths as noiseless resistors
   (`noisy=0`), so that they add no noise that the circuit does not have.
4. **Sampling noise read across Cs alone.** With Cs and Cf on separate input switches, the voltage across
   Cs read 116 uV on one side at tt, because the loop from Cs through both switches to Cf adds its own
   kT/C. Only the charge that X holds is sampled, so both switches now drive one bottom node, and the 11
   units read 80 uV on one side (113 uV differential).
5. **The model's planted fault.** The fault that the model must catch is a drawn slip that moves the
   amplify phase's noise. Three were tried on a copy at ss_hot and ff_hot before the one kept. Output loads
   whose top plates were left unlanded floated, and ngspice stopped the step deck on a singular matrix,
   so the bench failed without a figure. Loads drawn at 4.85 um (the array's unit) read 55.97 and 56.27 dB,
   and at 3 um 55.80 and 56.05 dB. The loads carry about 0.7 dB, too little for a fault. The degeneration
   resistor drawn twice as long (tests/faults/ota_degeneration_long.patch, 2 Rs of 13.8 kohm) raised
   sigma_amp from 800 to 967 uV at ss_hot and read 55.47 and 55.55 dB, so the sndr row fails at both hot
   corners. LVS of the drawn OTA reports the same slip as a resistor of L = 57.3 against 28.65 um.
6. **Test inputs lost in a clean clone.** The OTA cases of tests/modelbench were written as .log files,
   which the repository ignores, so a clean clone had none. The five known-answer cases failed in CI, and
   the refused ones passed only because their file was missing. The cases are .txt files now, and each
   refused case was run alone to show that it prints its own reason (10 levels read, a level read twice,
   nan).
7. **The step deck ran twice in every sign-off.** mdac_step ran at the five corners and ten mismatch
   samples for its own rows, and the model bench ran the same deck at the same corners and samples for
   its parameters, about 15 CPU-minutes twice. The model bench now prints step_post's figures from its
   own record under the prefix step_ (step_beta_eff, step_offset_mv, step_slew_ns and the rest), and the
   step rows read those. Sign-off runs no bench that no row uses, so mdac_step stays in the configuration
   for `make step_mc` and for designing, and costs CI nothing. At tt the model bench's step figures are
   those that mdac_step printed before (beta_eff 1.8449, offset sigma 5.05 mV over the ten samples).
8. **The step deck's numerics, tried for sign-off time.** The step deck is the largest part of a model
   bench run (46 s of about 110 s at tt). It was run on the extracted core at tt, on the header and netlist
   of a sign-off run, at two looser settings against the chosen one (reltol 1e-4, maximum step 1 ns, gear,
   KLU). With reltol 1e-3 it took 26 s, but fit_max_mv moved from 0.198 to 0.136 mV, cm_spread_mv from 1.67
   to 2.48 mV and beta_eff by -1.3e-4. With a 2 ns maximum step it took 43 s, and the slewing time moved
   from 7.6 to 8.8 ns. Neither was kept. The rows that the step feeds are read to a few hundredths of their
   limits, and the fit's residuals are what the looser tolerance changes.
