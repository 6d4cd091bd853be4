# Selra review table

Each finding of the plan's design review (design-review.md, R1 to R13) and of the second review of the plan
(S1, S2), with what the project does about it and the test or run that shows it. "Pending" names the
signoff/pending key under which the missing part is listed.

## Design review of the plan

| id | finding | what the project does | test or run |
|---|---|---|---|
| R1 | radix search direction and bracket | e(beta) = value(first bit 1) - value(first bit 0), MSB weight beta^14, rises through zero; the engine checks e(1.5) < 0 < e(2.0), bisects 15 passes by the sign at the midpoint, accepts 1.70..1.95 only | tests/rtl: tb_est_paper (1.722076, rejects 1.772), tb_est_swapped (the same codes swapped: no bracket, flag), tb_est_r1pair (1.800095), tb_stuck (q stuck at 1 and at 0: cal_err, 1.8333) |
| R2 | the least stable MDAC state is the sample transfer | mdac_loop measures transfer, hold, amplify and reset, differential and common mode, and prints the worst | mdac_loop (rows mdac_pm, cmfb_pm): worst 76.7 deg differential and 79.3 deg common mode, both at ss_cold |
| R3 | mid-rail switches nearly off at ss_cold, 1.71 V | vcm 0.85, vrefp 1.20, vrefn 0.50 V; every switch a low-Vt transmission gate (selra_tg), the CMFB's low-Vt; switch resistance kept in the loop bench | tg_ron, project rows tg_ron_x_ss_cold and tg_ron_x_ss_hot (Cs to X at most 9 kohm): 4.14 and 3.00 kohm |
| R4 | decoder wraps at full scale | value clipped to 0..4095; code saturates at 1023; ovr on clipping or when all 15 decisions are equal | tests/rtl tb_dec_ends (all +1: 4095/1023/ovr; all -1: 0/0/ovr; 4094: 1023); conv converts +0.75, -0.75 and 0 V (clip_hi_code, clip_lo_code, ovr_hi, ovr_lo, recover_lsb) |
| R5 | estimation at power-up not held off; no repeat | CMFB refreshed in both phases (two sets of caps); counted start-up wait of 24 cycles = 2 x the worst measured settling (bias 0.82 us, output common mode 2.75 us, bias_startup at five corners); two agreeing estimations within 2^-12, up to five, then cal_err and 1.8333; conv starts from a 10 ns ramp. Open: at M = 1 on transistors the estimations disagreed at ff_hot (design notes) | bias_startup (bias_start row, cm_settle_us); tests/rtl tb_accept, tb_stuck; conv. The 100 us ramp into estimation: not built (pending ramp100u) |
| R6 | noise budget; per-step noise | not built: the model carries the noise estimate | pending model |
| R7 | corners missed worst cases | the five locked corners are the corners of every bench | signoff run; the crossings outside CI are not run yet (pending crossings) |
| R8 | comparator decision window | the comparator evaluates on the clock's rising edge, which falls Td before phi2 ends (an RC delay of kit passives in selra_clkgen); its SR latch holds q to the next strobe; the controller samples q on the falling clock edge | clk_timing, project row clk_strobe_lead (at least 10 ns before phi2e falls: 10.5 ns at ff_cold); comp_offset tdec_ns (0.97 ns at ss_cold for 2 mV) |
| R9 | MDAC ports lacked bias pins; no block made vbref | selra_mdac carries vbn vbnc vbp vbpc vbref; selra_bias makes vbref (cascoded replica of the CMFB-controlled source) | every bench that holds selra_mdac biases it from selra_bias |
| R10 | model beta from a different estimator | not built: the model must print beta from the same noiseless sequence through the same RTL | pending model |
| R11 | bandwidth at typical only; no budget for the beta agreement | not measured by a project bench yet: an exploration deck (not committed) gave 34 MHz at ss_cold with high caps into 0.45 pF | pending model (agreement); the settling row is not built |
| R12 | whole-converter bench too slow | 3 multiply-adds a clock (87-clock search with the phases stopped); TSTEP 2 ns, TMAX 4 ns; KLU; start-up wait from measured settling | conv timed at tt (README) |
| R13 | error budget ignored the two-point line | weights with 6 guard bits; accumulator sign + 22 integer + 16 fraction bits | tests/rtl tb_weights (15 weights within 1/64 LSB); the per-level model check is not built (pending model) |

## Second review of the plan

| id | case | what the project does | test or run |
|---|---|---|---|
| S1 | a dead converter, or one whose estimation failed, passes every conv row | the conv measurement prints no figure and fails when cal_err is set, when ready is low, when there is no estimation record, when the conversions are not back to back, or when the slope between the 0 V and +0.68 V values is more than 2% from 4096 codes per 1.4 V | tests/post (cases cal_err, not_ready, no_est, skipped, flat, slope_low, slope_ok); the model's part is not built (pending model) |
| S2 | positive overload wraps the 10-bit code to 0; the flag can miss overload | code saturates at 1023; ovr rises when all 15 decisions are equal as well as on clipping | tests/rtl tb_dec_ends (both ends, and value 4094); conv +0.75 and -0.75 V (ovr_hi, ovr_lo). The logic bench around the model (ctrl_tb) is not built (pending ctrl_tb) |
