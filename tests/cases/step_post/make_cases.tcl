#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# make_cases.tcl    Synthetic records for the mdac_step measurement
# ----------------------------------------------------------------------

# cases beside this script, from wherever it runs
set dir [file dirname [info script]]

# ----------------------------------------------------------------------
# Timing and the stage of every case
# ----------------------------------------------------------------------

# clock period, first rise, phase delays, logic edge
set tc    250e-9
set tk    250e-9
set td    15e-9
set gap   3e-9
set lead  1.5e-9
set ramp  0.2e-9
set vdd   1.8
# normal phase: phi2 rises at 128 ns, phi2e falls at tc + 13.5 ns
set tn    [expr {$tc + $td - $lead - 125e-9 - $gap}]

# stage: y' = b y + c + g d on the held residue y
set b     1.8125
set h     0.995
set vref  0.70
set c     [expr {0.004 * (1 - $b)}]
set g     [expr {-($b - 1) * $h * $vref}]
# hold phase: the held residue moves by this share of the phase's end value
set hold_share 0.002

# ----------------------------------------------------------------------
# Residue trajectories
# ----------------------------------------------------------------------

# value of one segment at time t: {t0 kind args}
#   exp     y0 y1 tau: first-order from y0 to y1
#   settle  y0 y1 sr tau: slews at sr until the error is sr tau, then
#           decays with tau
proc seg_value {seg t} {
    lassign $seg t0 kind
    set dt [expr {$t - $t0}]
    switch $kind {
        const { return [lindex $seg 2] }
        exp {
            lassign [lrange $seg 2 end] y0 y1 tau
            return [expr {$y1 + ($y0 - $y1) * exp(-$dt / $tau)}]
        }
        settle {
            lassign [lrange $seg 2 end] y0 y1 sr tau
            set a [expr {abs($y1 - $y0)}]
            set s [expr {$y1 > $y0 ? 1.0 : -1.0}]
            set ts [expr {max(0.0, ($a - $sr * $tau) / $sr)}]
            if {$dt < $ts} {
                set e [expr {$a - $sr * $dt}]
            } else {
                set e [expr {min($a, $sr * $tau) * exp(-($dt - $ts) / $tau)}]
            }
            return [expr {$y1 - $s * $e}]
        }
    }
    error "unknown segment $kind"
}

proc vres_at {segs t} {
    set cur [lindex $segs 0]
    foreach s $segs {
        if {[lindex $s 0] <= $t} { set cur $s } else break
    }
    return [seg_value $cur $t]
}

# ----------------------------------------------------------------------
# One record
# ----------------------------------------------------------------------

# schedule: list of cycles, each one of
#   sample VIN | step D | stretch D SR TAU EXTRA | reset
# a stretched step lasts EXTRA seconds longer than a clock period (the
# bench masks one clock rise: EXTRA = tc).
# opts: swap (rp and rn swapped), both (rp and rn both on in step N),
# powerup (a phi1 glitch and both references on before the first clock,
# as the drivers may wake), kick {N V} (step N's held residue moved by V
# more), fine (grid in the stretched phases),
# coarse (grid elsewhere), cm K (output common mode 0.85 V + K vres),
# cm_first V (common mode V higher through the first conversion's steps).
# Returns the largest hold shift, the stretched steps, {tr y0 y1 sr tau},
# and the common mode at the end of every step's phi2 after the first
# conversion.
proc make_record {path schedule args} {
    global tc tk td gap lead ramp vdd b c g hold_share
    set opts [dict merge {swap 0 both -1 powerup 0 kick {-1 0} fine 0.5e-9 coarse 10e-9 cm 0.0 cm_first 0.0} $args]
    set kcm [dict get $opts cm]
    set ends {}
    set nconv 0
    set first_from {}
    set first_to {}
    set logic [dict create p2 {} p2e {} p1e {} samp_l {} rp_g {} rn_g {}]
    set edges {}
    set segs [list [list 0.0 const 0.0]]
    set grid {}
    set known {}

    # phase before the first rise: phi2 high, the MDAC in reset
    lappend edges [list p2e 5e-9 1] [list p2 5e-9 1]
    if {[dict get $opts powerup]} {
        lappend edges [list p1e 2e-9 1] [list p1e 4e-9 0] [list rp_g 5.3e-9 1] [list rn_g 5.3e-9 1]
    }
    set nstep 0
    set shift 0.0
    set t0 $tk
    set prev_kind reset
    lassign [dict get $opts kick] kick_n kick_v
    for {set ci 0} {$ci < [llength $schedule]} {incr ci} {
        set cyc [lindex $schedule $ci]
        set kind [lindex $cyc 0]
        set next_kind [lindex $schedule [expr {$ci + 1}] 0]
        set span $tc
        if {$kind eq "stretch"} { set span [expr {$tc + [lindex $cyc 4]}] }
        set t1 [expr {$t0 + $span}]
        # end of the previous phi2, then phi1 of this cycle
        lappend edges [list p2e [expr {$t0 + $td - $lead}] 0] [list p2 [expr {$t0 + $td}] 0]
        lappend edges [list rp_g [expr {$t0 + $td + 0.3e-9}] 0] [list rn_g [expr {$t0 + $td + 0.3e-9}] 0]
        set yend [vres_at $segs [expr {$t0 + $td - $lead - 2e-9}]]
        set p1s [expr {$t0 + $td + $gap}]
        set p1f [expr {$t0 + 125e-9}]
        lappend edges [list p1e $p1s 1] [list p1e $p1f 0]
        if {$kind eq "sample"} {
            lappend edges [list samp_l [expr {$t0 + 1e-9}] 1] [list samp_l [expr {$t1 + 1e-9}] 0]
        }
        # hold phase: the residue moves to its held value
        set yh [expr {$yend + $hold_share * $yend}]
        if {$kind in {step stretch} && $nstep == $kick_n} { set yh [expr {$yh + $kick_v}] }
        if {$kind in {step stretch}} {
            if {$prev_kind in {step stretch}} { set shift [expr {max($shift, abs($yh - $yend))}] }
            lappend segs [list $p1s exp $yend $yh 2e-9]
        } else {
            lappend segs [list $p1s exp $yend 0.0 2e-9]
        }
        # phi2 of this cycle
        set tr [expr {$t0 + 125e-9 + $gap}]
        set te [expr {$t1 + $td - $lead}]
        lappend edges [list p2e [expr {$tr - $lead}] 1] [list p2 $tr 1]
        switch $kind {
            reset {
                lappend segs [list $tr const 0.0]
            }
            sample {
                lappend segs [list $tr exp 0.0 [lindex $cyc 1] 3e-9]
            }
            step - stretch {
                # the stage is y' = b y + c + g d from held residue to held
                # residue: the phase ends where the next hold lands on it
                set d [lindex $cyc 1]
                set kick_next [expr {$next_kind in {step stretch} && $nstep + 1 == $kick_n ? $kick_v : 0.0}]
                set y1 [expr {($b * $yh + $c + $g * $d - $kick_next) / (1 + $hold_share)}]
                set on [expr {($d > 0) != [dict get $opts swap] ? "rp_g" : "rn_g"}]
                lappend edges [list $on [expr {$tr + 0.3e-9}] 1]
                if {$nstep == [dict get $opts both]} {
                    set off [expr {$on eq "rp_g" ? "rn_g" : "rp_g"}]
                    lappend edges [list $off [expr {$tr + 0.3e-9}] 1]
                }
                incr nstep
                if {$prev_kind eq "sample"} { incr nconv }
                if {$nconv >= 2} { lappend ends $te }
                if {$nconv == 1} {
                    if {$first_from eq {}} { set first_from $t0 }
                    set first_to [expr {$te + 2e-9}]
                }
                if {$kind eq "step"} {
                    lappend segs [list $tr exp $yh $y1 3e-9]
                } else {
                    lassign [lrange $cyc 2 3] sr tau
                    lappend segs [list $tr settle $yh $y1 $sr $tau]
                    for {set x $tr} {$x < $tr + 100e-9} {set x [expr {$x + [dict get $opts fine]}]} {
                        lappend grid $x
                    }
                    # the instants step_post reads: a normal phase's end and the settled value
                    global tn
                    lappend grid [expr {$tr + $tn - 1e-9}] [expr {$tr + 2 * $tn}]
                    lappend known [list $tr $yh $y1 $sr $tau]
                }
            }
        }
        set tend [expr {$t1 + 60e-9}]
        set t0 $t1
        set prev_kind $kind
    }
    # close the last phi2
    set tlast [expr {$tend - 60e-9}]
    lappend edges [list p2e [expr {$tlast + $td - $lead}] 0] [list p2 [expr {$tlast + $td}] 0]
    lappend edges [list rp_g [expr {$tlast + $td + 0.3e-9}] 0] [list rn_g [expr {$tlast + $td + 0.3e-9}] 0]

    # logic columns as ramps; the grid holds every ramp's corners
    foreach e [lsort -real -index 1 $edges] {
        lassign $e col te level
        dict lappend logic $col [list $te $level]
        lappend grid [expr {$te - $ramp / 2}] [expr {$te + $ramp / 2}]
    }
    for {set x 0.0} {$x < $tend} {set x [expr {$x + [dict get $opts coarse]}]} { lappend grid $x }
    set rounded {}
    foreach x $grid { lappend rounded [format %.12g $x] }
    set grid [lsort -real -unique $rounded]

    set fh [open $path w]
    puts $fh "time vres vocm p2 p2e p1e samp_l rp_g rn_g"
    foreach x $grid {
        if {$x < 0 || $x > $tend} continue
        set y [vres_at $segs $x]
        set cm [expr {0.85 + $kcm * $y}]
        if {$first_from ne {} && $x >= $first_from && $x <= $first_to} {
            set cm [expr {$cm + [dict get $opts cm_first]}]
        }
        set row [list $x [format %.10g $y] [format %.10g $cm]]
        foreach col {p2 p2e p1e samp_l rp_g rn_g} {
            lappend row [format %.6g [level_at [dict get $logic $col] $x]]
        }
        puts $fh [join $row " "]
    }
    close $fh
    set cms {}
    foreach te $ends { lappend cms [expr {0.85 + $kcm * [vres_at $segs $te]}] }
    return [list $shift $known $cms]
}

# logic level at t from a list of {edge_time level}, ramp wide edges
proc level_at {edges t} {
    global ramp vdd
    set v 0.0
    foreach e $edges {
        lassign $e te level
        set lo [expr {$te - $ramp / 2}]
        set hi [expr {$te + $ramp / 2}]
        set target [expr {$level ? $vdd : 0.0}]
        if {$t >= $hi} {
            set v $target
        } elseif {$t > $lo} {
            set v [expr {$v + ($target - $v) * ($t - $lo) / $ramp}]
        } else {
            break
        }
    }
    return $v
}

# ----------------------------------------------------------------------
# Known answers of a stretched step
# ----------------------------------------------------------------------

# settle error, slewing time and tau as step_post defines them, from the
# closed form of the trajectory; tn is the normal phase, read 1 ns early
proc known_settling {item tn} {
    lassign $item tr y0 y1 sr tau
    set seg [list $tr settle $y0 $y1 $sr $tau]
    set yinf [seg_value $seg [expr {$tr + 2 * $tn}]]
    set err [expr {[seg_value $seg [expr {$tr + $tn - 1e-9}]] - $yinf}]
    set a [expr {abs($y1 - $y0)}]
    set ts [expr {max(0.0, ($a - $sr * $tau) / $sr)}]
    # the local time constant tau + (ts - t) falls to 1.1 tau at ts - 0.1 tau
    set slew [expr {max(0.0, $ts - 0.1 * $tau)}]
    return [list $err $slew $tau]
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

set warm {{sample 0.34} {sample 0.34} {sample 0.34}}
proc conv_a {sr tau} { list {sample 0.02} [list stretch 1 $sr $tau 250e-9] {step -1} {step -1} {step -1} }
proc conv_b {sr tau} { list {sample -0.02} [list stretch -1 $sr $tau 250e-9] {step 1} {step 1} {step 1} }
set tail {{sample 0.68} {step 1} {step 1} {sample -0.68} {step -1} {step -1} reset}

# slow: first-order, 20 ns, no slewing; fast: slews at 15 mV/ns, 8 ns tail
set slow {30e6 20e-9}
set fast {15e6 8e-9}

set ex [open [file join $dir expect.txt] w]
puts $ex "# generated by tests/cases/step_post/make_cases.tcl"
puts $ex "# case figure known tolerance (or: case exit 1); the case folders are generated too"

proc expect_fit {ex name} {
    global b c h
    puts $ex [format "%s beta_eff %.7f 1e-6" $name $b]
    puts $ex [format "%s offset_mv %.5f 0.01" $name [expr {1000 * $c / (1 - $b)}]]
    puts $ex [format "%s dac_gain %.6f 1e-5" $name $h]
    puts $ex [format "%s fit_rms_mv 0 0.001" $name]
}

# largest less least common mode at the ends of the steps, 0.5% and 1 uV
proc expect_cm {ex name cms} {
    set spread [expr {1000 * ([tcl::mathfunc::max {*}$cms] - [tcl::mathfunc::min {*}$cms])}]
    puts $ex [format "%s cm_spread_mv %.5f %.5f" $name $spread [expr {0.005 * $spread + 0.001}]]
}

proc expect_settling {ex name known} {
    global tn
    set w_err 0; set w_slew 0; set w_tau 0
    set i 0
    foreach item $known {
        incr i
        lassign [known_settling $item $tn] err slew tau
        puts $ex [format "%s settle_err_s%d_mv %.6f %.6f" $name $i [expr {1000 * $err}] [expr {0.02 * abs(1000 * $err) + 5e-4}]]
        puts $ex [format "%s slew_s%d_ns %.3f 1.0" $name $i [expr {1e9 * $slew}]]
        puts $ex [format "%s tau_s%d_ns %.4f %.4f" $name $i [expr {1e9 * $tau}] [expr {0.005 * 1e9 * $tau}]]
        set w_err [expr {max($w_err, abs($err))}]
        set w_slew [expr {max($w_slew, $slew)}]
        set w_tau [expr {max($w_tau, $tau)}]
    }
    puts $ex [format "%s settle_err_mv %.6f %.6f" $name [expr {1000 * $w_err}] [expr {0.02 * 1000 * $w_err + 5e-4}]]
    puts $ex [format "%s slew_ns %.3f 1.0" $name [expr {1e9 * $w_slew}]]
    puts $ex [format "%s tau_ns %.4f %.4f" $name [expr {1e9 * $w_tau}] [expr {0.005 * 1e9 * $w_tau}]]
}

# case_a: the slow stretched step first (down), the fast one second (up);
# the common mode falls as the residue rises, highest at the last steps,
# and the first conversion's steps, left out, sit higher still
file mkdir [file join $dir case_a]
set sched [concat $warm [conv_a {*}$slow] [conv_b {*}$fast] $tail]
lassign [make_record [file join $dir case_a step_wave.txt] $sched kick {2 0.003} cm -0.02 cm_first 0.01] shift known cms
expect_fit $ex case_a
expect_settling $ex case_a $known
puts $ex [format "case_a hold_shift_mv %.5f 0.001" [expr {1000 * $shift}]]
expect_cm $ex case_a $cms

# case_b: the same steps in the other order, so each worst comes from the
# other; power-up phases that must not count as steps; the common mode
# rises with the residue, so its highest comes before its least, and the
# first conversion's steps, left out, sit lower still
file mkdir [file join $dir case_b]
set sched [concat $warm [conv_a {*}$fast] [conv_b {*}$slow] $tail]
lassign [make_record [file join $dir case_b step_wave.txt] $sched powerup 1 kick {5 -0.0025} cm 0.012 cm_first -0.01] shift known cms
expect_fit $ex case_b
expect_settling $ex case_b $known
puts $ex [format "case_b hold_shift_mv %.5f 0.001" [expr {1000 * $shift}]]
expect_cm $ex case_b $cms

# case_swapped: rp and rn exchanged: the decisions' sign flips the D term
file mkdir [file join $dir case_swapped]
set sched [concat $warm [conv_a {*}$slow] [conv_b {*}$fast] $tail]
make_record [file join $dir case_swapped step_wave.txt] $sched swap 1 fine 2e-9 coarse 20e-9
puts $ex [format "case_swapped dac_gain %.6f 1e-5" [expr {-$h}]]
puts $ex [format "case_swapped beta_eff %.7f 1e-6" $b]

# failures: a record the measurement must refuse, with no figure printed
file mkdir [file join $dir fail_no_stretch]
make_record [file join $dir fail_no_stretch step_wave.txt] \
    [concat $warm {{sample 0.02} {step 1} {step -1} {step -1} {sample -0.02} {step -1} {step 1} {step 1}} $tail] \
    fine 2e-9 coarse 20e-9
puts $ex "fail_no_stretch exit 1"

file mkdir [file join $dir fail_short_stretch]
make_record [file join $dir fail_short_stretch step_wave.txt] \
    [concat $warm [list {sample 0.02} [list stretch 1 {*}$fast 100e-9] {step -1} {step -1}] [conv_b {*}$fast] $tail] \
    fine 2e-9 coarse 20e-9
puts $ex "fail_short_stretch exit 1"

file mkdir [file join $dir fail_orphan_step]
make_record [file join $dir fail_orphan_step step_wave.txt] \
    [concat $warm [conv_a {*}$fast] [conv_b {*}$fast] {reset {step 1} {sample -0.68} {step -1} reset}] \
    fine 2e-9 coarse 20e-9
puts $ex "fail_orphan_step exit 1"

file mkdir [file join $dir fail_both_refs]
make_record [file join $dir fail_both_refs step_wave.txt] \
    [concat $warm [conv_a {*}$fast] [conv_b {*}$fast] $tail] both 3 fine 2e-9 coarse 20e-9
puts $ex "fail_both_refs exit 1"

file mkdir [file join $dir fail_one_side]
make_record [file join $dir fail_one_side step_wave.txt] \
    [concat $warm {{sample 0.02} {stretch 1 15e6 8e-9 250e-9} {step -1} {sample 0.34} {step 1} {step 1} {sample 0.68} {step 1} {step 1} reset}] \
    fine 2e-9 coarse 20e-9
puts $ex "fail_one_side exit 1"

# garbled and missing inputs
file mkdir [file join $dir fail_garbled]
set fh [open [file join $dir case_a step_wave.txt] r]
set lines [split [read -nonewline $fh] \n]
close $fh
set bad [lreplace [lindex $lines 400] 1 1 0.12x5]
set fh [open [file join $dir fail_garbled step_wave.txt] w]
puts $fh [join [lreplace [lrange $lines 0 450] 400 400 [join $bad " "]] \n]
close $fh
puts $ex "fail_garbled exit 1"

# a common mode that is not a number, as a failed run can write
foreach {name bad} {fail_garbled_cm 0.8.5 fail_nan_cm nan} {
    file mkdir [file join $dir $name]
    set fh [open [file join $dir $name step_wave.txt] w]
    puts $fh [join [lreplace $lines 400 400 [join [lreplace [lindex $lines 400] 2 2 $bad] " "]] \n]
    close $fh
    puts $ex "$name exit 1"
}

file mkdir [file join $dir fail_columns]
set fh [open [file join $dir fail_columns step_wave.txt] w]
puts $fh "time vres p2 p2e p1e samp_l rp_g rn_g"
puts $fh [join [lrange $lines 1 150] \n]
close $fh
puts $ex "fail_columns exit 1"

file mkdir [file join $dir fail_missing]
set fh [open [file join $dir fail_missing README] w]
puts $fh "This case has no step_wave.txt on purpose: the measurement must fail."
close $fh
puts $ex "fail_missing exit 1"

close $ex
