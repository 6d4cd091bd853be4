# Selra datasheet (first cut, schematic)

10-bit, 250 kS/s non-binary cyclic ADC for column-parallel image-sensor readout, SKY130, 1.8 V devices.
All figures are from schematic simulations in ngspice at the five corners of the specification (the run
that makes each is named); no block is laid out yet, and the real-number model is not built yet, so no
figure here comes from an extracted layout or from the model.

## Operating conditions

| quantity | value |
|---|---|
| supply vdd (analog and kit cells, one rail) | 1.71 to 1.89 V |
| temperature | -20 to 85 C |
| clock | 4 MHz; 16 cycles a conversion (sample, 14 steps, reset): 250 kS/s |
| input | +-0.70 V differential around vcm (1.4 Vpp full scale); source 1 kohm a side in the benches |
| references (external, decoupled inside) | vcm 0.85 V, vrefp 1.20 V, vrefn 0.50 V; Vref = 0.70 V |
| outputs | value[11:0] (12-bit, clipped 0..4095), code[9:0] (rounded, saturates at 1023), ovr, valid, beta[16:0], ready, cal_err, busy |

## Pins of the analog top (cells/selra_adc.spice)

vdd vss vinp vinn vcm vrefp vrefn clk pd run samp step rstc calm force fval q qb. The controller
(rtl/selra_ctrl.sv) drives run, samp, step, rstc, calm, force (its port force_d1) and fval, and reads q.

## Timing

- The cycle starts at the clock's rising edge. The comparator evaluates while the clock is high, so it
  decides at the rising edge, at least 10 ns before phi2 ends (10.5 ns at ff_cold; clk_timing).
- phi2 (amplify, transfer) ends Td after the rising edge (an RC of kit passives: 12.3 ns at ff_cold,
  23.1 ns at ss_cold); phi1 starts after the non-overlap gap (2.7 ns at ff_cold, 5.4 ns at ss_cold) and ends
  with the falling edge. The early phases fall 1.2 to 2.3 ns before the late ones (bottom-plate sampling).
- The controller samples q on the falling clock edge; the comparator's SR latch holds q from one decision
  to the next.
- Power-up: reset released, 24 cycles of start-up wait (twice the worst measured bias and common-mode
  settling), two estimations of beta (two forced conversions and an 87-clock search each, with the analog
  phases stopped during the search), 37 clocks of weights: 307 clocks (77 us) from reset release to ready.

## Performance (schematic)

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| six levels from the two-point line, LSB (limit 2) | 0.44 | 0.16 | 0.16 | 41.3 (not met) | not met (estimation failed) | conv |
| beta estimated | 1.8338 | 1.8321 | 1.8332 | 1.8334 | - | conv |
| power, mW (limit 0.6 at tt) | 0.222 | 0.170 | 0.278 | 0.250 | 0.302 (fixed-time deck) | conv |
| OTA DC gain, least over +-0.35 V, dB (limit 55) | 63.1 | 62.8 | 58.8 | 64.1 | 61.6 | ota_dc |
| MDAC loop phase margin, worst state, deg (limit 60) | 78.0 | 76.7 | 77.4 | 77.7 | 78.3 | mdac_loop |
| CMFB loop phase margin, worst state, deg (limit 45) | 81.9 | 79.3 | 83.8 | 83.5 | 83.8 | mdac_loop |
| bias start-up, 10 ns ramp, us (limit 5) | 0.66 | 0.67 | 0.82 | 0.70 | 0.66 | bias_startup |

Power at tt by block (block benches): OTA 128 uW (71 uA), bias 49 uW (27 uA), comparator about 38 uW, clock
generator 11 uW; the whole converter draws 0.222 mW from the supply and references over whole conversions.
Comparator offset before any trim: 4.19 mV sigma over 20 mismatch samples at tt (comp_offset).

The full table of every row at every corner is written by each sign-off run to
build/signoff/selra/spec/table.md.
