=========================
Selra design review table
=========================

1. Findings
===========

The table below lists every finding of the reviews held on the plan, on the first landing, on the corners
and layout landing (H), on the retiming plan (J) and on the documents (K). Each row gives the failing case,
its severity, what the design does about it (or why nothing), and the test or run that covers it. Tests are
run by ``make test``, and benches and rows by ``signoff run signoff/selra.toml`` unless a make target is
named.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 33 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
   * - R1
     - A bisection written to "falls" converges to 1.5 on a rising e(beta), and a stuck comparator gives no
       crossing.
     - serious
     - e(beta) = value(A) - value(B). The search looks for a rising crossing inside 1.70..1.95 only and
       returns found = 0 without one. A window end that no halving moved is evaluated last.
     - tests/rtl tb_est_paper (both orders), tb_est_r1pair, tb_est_swapped, tb_stuck and tb_est_exact
   * - R2
     - The sample transfer (F = 0.85) is the least stable state, and a design tuned in hold rings there.
     - serious
     - mdac_loop measures transfer, hold, amplify and reset, dm and cm. Every state but reset must close a
       loop or the measurement fails. Each state's operating point is found with its DC loops closed, and
       one whose common mode ends more than 10 mV from vcm writes no record, which fails the measurement.
     - mdac_loop (rows mdac_pm and cmfb_pm at every corner, extracted, and the four crossings in
       doc/crossings.md), tests/loop case_f
   * - R3
     - Mid-rail switches are nearly off at ss_cold and 1.71 V.
     - serious
     - vcm is 0.85 V, vrefp 1.20 V and vrefn 0.50 V, and every switch is of low-Vt devices.
     - tg_ron (rows tg_ron_x_ss_cold and tg_ron_x_ss_hot), runs/selra_crossings.toml row xc_tg_ron_x
   * - R4
     - A full-scale input wraps the code to 0.
     - serious
     - The value is clipped to 0..4095, the code saturates at 1023, and ovr is raised on clipping or on 15
       equal decisions.
     - tests/rtl tb_dec_ends, and conv, which converts +0.75 and -0.75 V, each followed by the opposite
       extreme level (clip_hi_code, clip_lo_code, ovr_hi, ovr_lo, recover_hi_lsb and recover_lo_lsb at
       every corner)
   * - R5
     - The estimation runs during the supply ramp and is not repeated.
     - serious
     - The CMFB is refreshed in every phase, a counted start-up wait of 24 cycles precedes the estimation,
       and estimates are repeated until two agree.
     - bias_startup (bias_start), conv from a 10 ns ramp, ``make ramp100u`` (doc/ramp100u.md)
   * - R6
     - The noise budget is wrong and the per-step noise is missing.
     - serious
     - The budget was corrected in the plan. The model bench estimates the sampling, tracking and
       amplify-phase noise from .noise at each corner and sample, and the model adds it to every
       conversion. The amplify phase's first estimate (0.77 to 1.03 mV at the output) was about five times
       the OTA's budget and cost the sndr row at the hot corners. The third recorded attempt (four tail
       units a side, 135 fF MIM output loads, design notes 4.6 to 4.9) brought it to 0.58 to 0.80 mV and the
       SNDR to 56.49 dB at worst (ss_hot).
     - model (sndr_db, noise_in_uv and sigma_amp_uv) at every corner, row sndr
   * - R7
     - The corners missed the worst cases.
     - moderate
     - There are five locked corners, and the crossings run outside CI.
     - every bench at five corners, ``make crossings`` (doc/crossings.md)
   * - R8
     - The comparator's window is too short at the slow end.
     - moderate
     - The strobe rises at the clock's rising edge, at least 10 ns before phi2 ends, and the SR latch holds
       q.
     - clk_timing (clk_strobe_lead), comp_offset
   * - R9
     - The MDAC's ports lacked bias pins, and no block made vbref.
     - moderate
     - selra_mdac carries vbn, vbnc, vbp, vbpc and vbref, and selra_bias makes vbref.
     - every bench that holds selra_mdac, LVS of the drawn core
   * - R10
     - The model's beta came from another estimator.
     - moderate
     - The model runs the same controller RTL with conv's settings on the same noiseless sequence, and
       prints the M = 8 estimate with noise apart (beta_m8).
     - model (beta) at every corner, goals beta_agree_*_pct
   * - R11
     - The bandwidth was budgeted at typical only, and the agreement had no budget.
     - moderate
     - The settling rows hold at every corner on the extracted core. The model prints its beta's parts
       (capacitor ratio and parasitics, gain, settling, quantisation) at every corner (design notes 10).
     - mdac_step (step_slew, step_tau and step_settle), model (dbeta_*_pct), goals beta_agree_*_pct
   * - R12
     - The whole-converter bench is too slow.
     - moderate
     - See F8 and G1.
     - conv's run time (README)
   * - R13
     - The transistor error budget ignored the two-point line.
     - moderate
     - The weights carry 6 guard bits, and the model converts conv's eight levels at every corner.
     - tests/rtl tb_weights, conv (err_lsb), model (err_lsb)
   * - S1
     - A dead converter, or one whose estimation failed, passes every conv row.
     - serious
     - conv_post prints no figure on cal_err, on ready low, without an estimation, with levels out of step
       or with a slope 2% off.
     - tests/post (cal_err, not_ready, no_est, skipped, swapped_levels, flat and slope_low). The model bench
       prints no figure on cal_err, an unfinished model run, a missing figure or a failed block simulation
       (tests/modelbench result_* and tests/model steep_cal_err).
   * - S2
     - Positive overload wraps the 10-bit code, and the flag can miss overload.
     - serious
     - The code saturates at 1023, and ovr is raised on 15 equal decisions as well as on clipping.
     - tests/rtl tb_dec_ends, conv (rows conv_clip_hi, conv_clip_lo, conv_ovr_hi and conv_ovr_lo at every
       corner; the low end's miss at ff_cold was a numerical flip of the held StrongARM, design notes 9.13
       and 9.14), ctrl_tb (both overload ends and the next in-range conversion)
   * - F1
     - A held kit latch flipped in one time step and voided conv rows.
     - serious
     - Gear integration and a 1 fC charge tolerance held the kit latches (design notes 9.1 to 9.3). Since
       H1 no kit latch is left in the analog netlist, and conv's numerics were chosen again by whole runs
       (gear, the default tolerance, a 4 ns maximum step and KLU). The held StrongARM then flipped at the
       default tolerance at ff_cold, and the deck runs 3 fC (design notes 9.14).
     - ``make numerics`` (doc/numerics.md, doc/numerics_repaired.md, doc/numerics_overload.md), conv at
       every corner
   * - F2
     - The 2^-12 rule is finer than a single pair's quantisation.
     - serious
     - Estimates must agree within 2^-10, their mean is used, and M pairs (default 8) are summed.
     - tests/rtl tb_agree (6e-4 accepted and averaged, 2e-3 repeated, the cap) and tb_pairs (M = 8)
   * - F3
     - The state after a stopped search may differ from the state that the pairs assume.
     - serious
     - The drift was measured at ff_hot. The start-up wait is 24 cycles and RESUME 4, and WARM is 1 in
       silicon and 0 in the bench, which decided the same codes with and without it.
     - design notes 9.5, tests/rtl tb_warm, conv (both estimates at every corner)
   * - F4
     - The engine's area and the whole converter's run time pull against each other.
     - serious
     - The search runs with the phases and the clock generator stopped. The engine was narrowed to one
       multiply-add a clock (G2), which costs conv 185 stopped cycles (design notes 8.13).
     - conv's run time (README), ctrl_flow (cells, slack, routing), make cells
   * - F5
     - No bench shows beta_eff, its spread or the settling.
     - moderate
     - mdac_step runs one multiply step through real phases and drivers.
     - mdac_step rows at every corner and under 10 mismatch samples, goal offset_3sigma_mv
   * - F6
     - The controller's levels are fixed at 1.8 V whatever the corner.
     - moderate
     - The bridges' levels and thresholds follow the corner's vdd.
     - conv at the 1.71 and 1.89 V corners
   * - F7
     - The review table sat in docs/review.md.
     - moderate
     - There is one documents folder, doc/, with this table.
     - this file
   * - F8
     - conv ran past signoff's 30 minutes on a slower machine.
     - serious
     - The bench has fewer active cycles (no WARM conversion, ten conversions, measured waits), quiet
       stopped cycles, estimations capped at two, and a limit over twice its measured time. The retiming of
       H1 and numerics chosen by whole runs then brought conv to 7.5 to 8.7 min a corner and the CI run to
       92.8 CPU-minutes at most (design notes 9.6 and 9.9 to 9.11). The model bench added later took the CI
       run to 153.7 CPU-minutes, over the budget of 100, which stands in signoff/pending (signoff_cpu).
     - conv's run time with five runs at once and the CI run's CPU time (README)
   * - G1
     - A third estimation pushes conv past 30 minutes.
     - serious
     - The bench caps the estimations at two (N_EST), and a disagreement raises cal_err, on which
       conv_post fails.
     - tests/rtl tb_agree (N_EST = 2), tests/post cal_err
   * - G2
     - One multiply-add a clock at today's widths does not fit 4,000 cells.
     - serious
     - One multiply-add a clock on a word of 22 bits at M = 8, e saturated at 2^SW, and the window
       1.70..1.95 halved twelve times to 2^-14 (design notes 8.3 and 8.10). The controller is 3,496 cells in
       the flow's synthesis and 3,843 in Yosys alone. A search takes 170 clocks and conv 185 more stopped
       cycles (design notes 8.13).
     - ctrl_flow (cells, worst_slack_ns, route_violations), ``make cells``, tests/rtl tb_est_exact (the
       estimate within 2^-14 of the exact root at M = 1, 8 and 64)
   * - G3
     - The designed beta decodes nearly as well as the estimate, so conv hardly tests the estimator.
     - serious
     - Goals hold conv's beta against mdac_step's beta_eff at each corner.
     - goals beta_step_agree_*_pct, tests/model g3 (stages at 1.78 and 1.89, where the estimate's INL is
       0.13 LSB and the designed 11/6's INL spans 27.1 to 27.7 LSB), the logic bench ctrl_tb (front ends at 1.78 and 1.89, beta and decoded values)
   * - G4
     - M = 8 is checked by nothing that can fail.
     - moderate
     - The Icarus tests run M = 1, 8 and 64 with S_1 = +M, and the model runs the controller's own M = 8
       with noise and prints beta_m8 beside the noiseless beta.
     - tests/rtl tb_pairs and tb_est_exact (S_1 = +M with the largest e(2.0) that keeps a root in the window), model (beta_m8) at every corner, ctrl_tb (M = 1, 8 and 64 with S_1 = +M at the largest e(2.0)), the planted fault ctrl_sum_narrow
   * - H1
     - CI took 41 min and 235 CPU-minutes. The eight kit latches of the switch drivers and the clock
       generator carried 890 of conv's 3,023 equations and forced a 1 fC charge tolerance.
     - serious
     - The controller retimes every control from registers on both clock edges (run1, samp1, step1 and
       cal1 on the rising edge, run2, step2, rst2 and d2 on the falling edge). selra_swdrv and selra_clkgen
       hold kit gates only (2,115 equations), and conv's numerics were chosen again by whole runs (design
       notes 9.9 to 9.11).
     - tests/rtl tb_retime, clk_timing, ``make numerics`` (doc/numerics.md, doc/numerics_repaired.md),
       conv's run time a corner and CI's time in the README
   * - H2
     - conv's beta lay up to 0.16% above mdac_step's beta_eff, with no cause shown.
     - moderate
     - beta_eff is the slope of the step's held-to-held line at residues of 0.42 to 0.68 V, bent there by
       gain against swing. A forced pair follows the line over smaller residues and its first step's own
       reference term. The stage is y' = b y + k y^3 + c + g D with g1 for the first step (design notes
       7.9).
     - runs/step_pair.sp with runs/selra_pairs.toml and runs/step_pair.tcl (outside CI), tests/pairs, goals
       beta_step_agree_*_pct. The model carries the OTA's transfer and the first step's own reference term
       (h1) and is held to conv by the goals beta_agree_*_pct.
   * - H3
     - The drawn core's output common mode moved 21 to 34 mV with the residue, and one step was 11 times
       less linear than on the schematic.
     - serious
     - Each feedback output runs innermost with a vcm join outside it, cmfb's stubs are repeated on both
       sides, each X net shares its array gaps only with its own side's Cs, and the OTA's rails are mirrored
       (design notes 6.5). The residual fit error, still above the schematic's, is left open (6.6).
     - rows step_cm_spread (5 mV) and step_fit (0.34 mV) at every corner on the extracted core, ota_dc
       swept at vcm and vcm +-5 mV (row ota_gain), and the model bench's OTA sweep with its output common
       mode on the line that the step's record gives (cm0_v, cm_slope)
   * - H4
     - The MDAC offset sigma rose on extraction (5.19 to 6.42 mV over 30 samples).
     - minor
     - After the H3 repair, 30 fixed-seed samples on the extracted core give a sigma of 6.16 mV and a mean
       of +0.03 mV (5.19 mV on the schematic before).
     - ``make step_mc`` (doc/step_mc.md)
   * - H5
     - The falling-edge controls have about 3 ns before phi2e rises at ff_cold.
     - moderate
     - A project row holds the margin, with the controller's registers modelled as kit flip-flops behind a
       kit clock buffer, with kit output buffers and 20 fF of wire. No change to the clock generator was
       needed. The routed controller's constraints keep that margin above 1 ns: its clock tree (0.58 ns at
       the fast corner) and outputs reach the pins 0.97 ns after the clock edge there, 0.37 ns later than
       the modelled flip-flop.
     - clk_timing (clk_fall_margin, at least 1 ns at every corner), ctrl_flow (worst_slack_ns against
       flow/selra_ctrl.sdc, fall_out_fast_ns)
   * - J1
     - The retiming alone is worth 1.7 times, not 2.7.
     - serious
     - Measured on whole runs, conv at the landed 1 fC tolerance took 17 to 19 min a corner once retimed.
       The default tolerance with KLU brought it under 10 min. The 3 fC that the held StrongARM needs
       (design notes 9.14) costs about 1.33 times the time points.
     - ``make numerics`` (doc/numerics.md), conv's run time in CI
   * - J2
     - The comparator's NOR latch still holds each decision on about 3 fF.
     - serious
     - The tolerance was chosen by whole runs at every corner against the 1 fC setting, compared on decoded
       values and estimates. The NOR latch kept its state in every run, but at the default 10 fC the
       StrongARM's held outputs (about 11 fC of swing) jumped in one step at ff_cold and -0.75 V read 138.
       The deck now runs 3 fC, below that swing, which held at every corner (design notes 9.14).
     - ``make numerics`` (doc/numerics.md, doc/numerics_repaired.md, doc/numerics_overload.md), conv rows
       conv_clip_lo and conv_ovr_lo
   * - J3
     - A stop let a runt phi2e through, so the phases no longer stopped whole.
     - moderate
     - run2 falls at the falling edge of the last running cycle and run1 at the next rising edge. At a
       resume run1 rises first. Every control resets to its idle value.
     - tests/rtl tb_stop, clk_timing (clk_phase_count 0 and clk_pulse_min over three stops and resumes),
       ctrl_tb (the order of run1 and run2 at every stop and resume, the phases of each running stretch)
   * - K1
     - The power figure, read as the converter's, left out the controller, which conv runs as logic.
     - minor
     - The datasheet and README name it the analog top's power, controller not included.
     - conv (row power)
