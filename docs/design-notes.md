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
