# Selra design notes

Each design failure met while building Selra, with its cause and its fix, newest last. Figures are from
schematic simulations (`signoff sim signoff/selra.toml BENCH --corner C`) unless a note says otherwise.

## Comparator (selra_comp)

- **Hysteresis from the output latch.** A NAND set-reset latch placed directly on the StrongARM outputs gave
  about 1 mV of state-dependent offset, and a -2 mV decision failed. Cause: the NAND inputs load the two
  StrongARM outputs unequally, depending on the state held. Fix: a kit inverter on each output, then a NOR
  latch; the nominal offset is now 0.036 mV.
- **Decisions followed the time step.** At ngspice's default reltol of 1e-3, with a maximum step of 0.2 to
  1 ns, decisions within a few mV went wrong (a false -2.5 mV nominal offset at ss_cold, wrong decisions at
  0.3 mV). This was the simulator, not the circuit. Fix: comp_offset runs at reltol = 1e-4, where decisions
  hold to 0.1 mV. The conv bench runs at the default tolerance; redundancy absorbs a wrong decision within
  a few mV of the threshold.
- **Offset too high.** Sigma was 5.9 mV with a low-Vt W = 3 L = 0.5 preamp pair and an L = 0.15 StrongARM
  pair: the low-Vt device matches worse and the preamp gain was only 5.6. Fix: W = 6 L = 0.6 pair with
  cascodes (so the larger pair still costs only about 22 fF of input capacitance), L = 0.3 StrongARM pair,
  preamp gain 7.7 to 9. Sigma is now 4.2 mV over 20 samples at tt.
- **Preamp tail short of headroom.** The tail node sat at 0.22 V at tt and 0.18 V at ss_cold against 0.71 V
  on the bias reference; the wider pair lifted it to about 0.26 V. The tail carries 17 uA with a plain
  resistor-fed reference and 20.9 uA with selra_bias, which now biases the comp_offset bench.

## Clock generator (selra_clkgen)

- **Delays out of their window.** The first RC values gave Td = 27.7 ns at ss_cold (window 10 to about
  25 ns) and an early-phase lead of 3.45 ns (window 1 to 3 ns). Cause: the RC spread over the corners
  (x 1.6) times the kit gates' threshold shift (about x 1.2). Fix: the three delay resistors rescaled
  (l = 72, 30, 50 um) to centre each delay in its window; Td is 12.3 ns at ff_cold and 23.1 ns at ss_cold.

## Bias (selra_bias)

- **Dead in DC at tt and ss_cold.** The core's cascode gates come from branches that the core itself feeds;
  with those gates collapsed, the first start-up (injecting from vbp to vbn) moved no current. Fix: the
  start-up also pulls vbp and vbpc down.
- **Model error at the slow corners** ("Pclm not positive"): the pfet_01v8 bin for L above 8 um breaks at
  ss. Fix: long devices are three L = 7 um devices in series.
- **No start on a 100 us ramp until 1.71 V.** The start-up released as soon as vbn rose, before the
  cascode gates were valid; at ss_cold it might never have started. Fix: the start-up senses the current of
  a cascoded NMOS unit against a weak PMOS leaker, NOR-ed with pd; it does not latch, so it re-arms if the
  core falls back. A PMOS-sense version was tried and dropped: its pull-down drew 2.7 to 4.3 uA, about the
  current it was meant to sense.
- **Over budget, left open.** The bias draws 27.1 uA (48.9 uW) at tt against about 25 uA (45 uW) budgeted.
  Raising R to about 12.8 kohm would meet it at about 6% of OTA bandwidth; the whole converter is at
  0.23 mW against 0.6 mW, so it is left as it is.

## OTA (selra_ota) and its bench

- **57.3 dB at ss_hot in the first cut.** The bias current there is 1.4 x tt, which pushed the PMOS Vdsat
  to about 0.16 V inside 0.51 V of headroom. Fix: PMOS source unit widened from W = 8 to 16 um and PMOS
  cascode unit from 4 to 8 um (L unchanged): 58.8 dB at ss_hot now, the least of the five corners.
- **ota_dc first read 53.4 dB.** Averaging over whole clock periods picked up the CMFB's switched-capacitor
  load (about 8 Mohm a side). Fix: the gain is taken from the settled ends of the phases.
- **Scratch decks read the gain 1.5 to 2 dB high.** signoff runs ngspice with ngbehavior=hsa, which gives
  multi-finger devices about 3% more current and 10% more gds than the default mode. Any simulation outside
  signoff uses signoff's .spiceinit.

## Switches (selra_tg)

- **Parameter named ln.** The first selra_tg took its lengths as ln and lp; ngspice read ln as the natural
  logarithm and the deck failed to parse. Fix: lenn and lenp.

## Controller (rtl/) and the d_cosim top

- **force is a Verilog keyword.** The forced-decision port is force_d1.
- **Inputs pass through x in d_cosim.** ngspice's Icarus interface (ivlng) sets an input bit to x for an
  instant when it changes, so 0 -> x -> 1 is two rising edges to `always @(posedge ...)`. Fix: the d_cosim
  top (benches/conv_ctrl.sv) copies each input into a register that takes only 0 and 1.
- **Engine size.** Three chained 39 x 18 multipliers (3 multiply-adds a clock, R12) map to about 11,100
  sky130_fd_sc_hd cells (0.096 mm2 of cells) and take Yosys/ABC about 8 minutes: too large for a column-
  shared engine of this converter's size. Left open for the flow: a narrower window at the multiplier
  inputs, or fewer multiply-adds a clock.
- **The R1 pair is not an ideal stage's codes from vcm.** An ideal 1.80 stage with a zero threshold,
  started from vcm with the first bit forced, gives 100010011010110 / 011101100101001, not the pair the
  design review prints (100010100110001 / 011101101100011). tb_est_r1pair checks the roots of both pairs
  (1.8001 for the review's); it does not claim how the review's pair was made.

## Whole converter (conv)

- **Run time.** The first whole-converter run at tt (64-cycle start-up wait, conversions from 90 us) took
  20 min 40 s of one ngspice thread for 136 us of circuit time: about 3.3 s of wall time per clock cycle
  with the phases running, mostly device evaluation (2,528 equations; 4.5 Newton iterations and 0.25
  rejected steps per accepted time point). Fixes: the start-up wait sized from the measured settling
  (24 cycles, not 64), conversions requested from 80 us, and KLU (a 3 us slice: 47 s with the default
  solver, 40 s with KLU). reltol = 2e-3 was 23% faster on the same slice but was not taken: the residue
  must hold to about 1e-4 of full scale.
- **ff_cold, attempt 1: a latch state jump with KLU.** In the first whole sign-off run (KLU on) the first
  forced conversion at ff_cold lost its residue at the seventh step: the comparator decided a -0.42 V
  residue right at the strobe, then 7.5 ns later, with no change at its inputs, its StrongARM outputs
  swapped within one 0.6 ns time step (oa 1.89 -> 0.41 V, ob 0 -> 1.69 V) and the SR latch followed. The
  same interval without KLU decides right. Cause: a numerical solution of the bistable latch, not the
  circuit. Fix: the conv deck no longer uses KLU.
- **ff_cold, attempt 2: the estimation repeated and the levels fell out of step.** Without KLU the first two
  estimations at ff_cold disagreed: 1.833160 and 1.834671 (0.08%, more than 2^-12). The forced A
  conversions were equal; the B conversions differed in their last four decisions (011101110100111 against
  011101110101010): the first pair follows the start-up wait, the second the search with the phases
  stopped, and a single pair (M = 1) moves beta by about 6e-4 for a flip at the twelfth decision. The
  controller repeated, as designed, and the third estimation agreed with the second; but the deck applied
  its levels on a fixed time schedule from 80 us, so the later conversions sampled the wrong levels and the
  measurement refused the run. Fix, in the bench: the controller's top names the index of the level to
  apply (lvl), the deck applies that level through 1 kohm, the record carries the level each conversion
  sampled, and the deck stops when the eleventh conversion is done. Left open: why the pair right after
  power-up differs at ff_cold (the other four corners agree at once).
- **ff_cold, attempt 3: one first decision wrong.** With the levels named by the controller, the two
  estimations at ff_cold agreed (1.833588, 1.833374) and ten of the eleven conversions were right, but the
  +0.12 V conversion recorded its first decision as -1 (bits 011111111111111): the residue left the range and
  the conversion read 2234 in place of about 2399, 41.3 LSB from the line. The input is 120 mV, far outside
  any offset, so the decision was not a close one; the symptom is that of attempt 1, a held comparator state
  that changes with no input change. The first cut stops here, with the row open after three attempts.
  Evidence for the next attempt: in the 9 us window that reproduced attempt 1, gear integration, or 2 fF in
  place of 0.5 fF of wire on the StrongARM outputs, each kept the right state (one window, not a proof).
- **Run time of conv.** At tt the final deck took 24 min 13 s of one ngspice thread while nine other
  ngspice runs shared the machine's eight cores; an earlier deck, 11 us of circuit time longer, took
  20 min 40 s with the machine nearly idle. Both miss the 15 min budget of architecture.md; left open.
- **ff_hot and ss_hot with the final deck: the estimations disagreed.** In the CI run of the final deck,
  ss_hot needed a third estimation and ff_hot none of five agreed within 2^-12, so cal_err rose, 1.8333 was
  kept, and the run passed signoff's 30 minutes. With the fixed-time deck both had agreed at once. The
  cause is in the plan's numbers: a single pair (M = 1) quantises beta to about 0.025% (design review R10),
  and one late decision that flips moves beta by about 6e-4, while two estimations must agree within 2^-12
  (0.013%). Which late decisions fall near the threshold changes with the time steps, so the same circuit
  passes with one deck and repeats with another. Left open with conv_all: the next attempt needs either
  more pairs on transistors or a review of the agreement rule against the single-pair quantisation.
- **The first estimation after power-up is often the odd one.** In the final deck's CI runs the first
  estimation gave 1.844772 at ss_hot against 1.833160 for the next two, and at ff_hot the five estimations
  spread over 1.832993 to 1.834824; at ff_cold (attempt 2) the first pair was also the one that differed.
  The start-up wait is twice the settling that bias_startup measures (bias current within 5%, output common
  mode); whatever else is still moving when the first forced pair runs is not measured yet. Left open with
  conv_all and the model's settling inputs.
