#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# step_post.tcl    Gain, offset and settling of mdac_step
# ----------------------------------------------------------------------

namespace eval steppost {
    variable columns {time vres vocm p2 p2e p1e samp_l rp_g rn_g}
    # reference span vrefp - vrefn of the bench
    variable vref 0.70
    # tail fit between 5% and 0.5% of the step
    variable fit_hi 0.05
    variable fit_lo 5e-3
    # local time constant within 10% of tau: the tail has begun
    variable follow 1.1
    # the settled value is read before the stretched phase's strobe
    variable strobe_guard 30e-9
    # residues are read this long before a phase's switches open
    variable read_lead 1e-9
}

proc steppost::fail {msg} {
    puts stderr "step_post: $msg"
    exit 1
}

# ----------------------------------------------------------------------
# Reading the record
# ----------------------------------------------------------------------

# wrdata with one time column and vector names: returns a dict of lists
proc steppost::read_wave {path} {
    variable columns
    if {![file readable $path]} { fail "missing $path" }
    set fh [open $path r]
    set head [regexp -all -inline {\S+} [gets $fh]]
    if {$head ne $columns} {
        close $fh
        fail "$path: columns '$head', expected '$columns'"
    }
    set n [llength $columns]
    set data [dict create]
    foreach c $columns { dict set data $c {} }
    set line_no 1
    set last {}
    while {[gets $fh line] >= 0} {
        incr line_no
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        if {[llength $w] != $n} {
            close $fh
            fail "$path line $line_no: [llength $w] fields, expected $n"
        }
        # plain decimals only: Tcl would take nan, inf and hex as numbers
        foreach x $w {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $x]} {
                close $fh
                fail "$path line $line_no: '$x' is not a number"
            }
        }
        set t [lindex $w 0]
        if {$last ne {} && $t <= $last} {
            close $fh
            fail "$path line $line_no: time does not increase"
        }
        set last $t
        foreach c $columns x $w { dict lappend data $c $x }
    }
    close $fh
    if {[llength [dict get $data time]] < 100} { fail "$path: only [llength [dict get $data time]] points" }
    return $data
}

# index of the last point at or before t
proc steppost::index_at {times t} {
    set lo 0
    set hi [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $hi]} { fail "time $t outside the record" }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# linear interpolation of a column at t
proc steppost::value_at {times values t} {
    set i [index_at $times $t]
    set j [expr {min($i + 1, [llength $times] - 1)}]
    set t1 [lindex $times $i]
    set t2 [lindex $times $j]
    set v1 [lindex $values $i]
    if {$t2 == $t1} { return $v1 }
    set v2 [lindex $values $j]
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# times at which a column crosses level, rising (dir 1) or falling (-1)
proc steppost::crossings {times values level dir} {
    set out {}
    set n [llength $times]
    for {set i 1} {$i < $n} {incr i} {
        set a [expr {([lindex $values [expr {$i - 1}]] - $level) * $dir}]
        set b [expr {([lindex $values $i] - $level) * $dir}]
        if {$a < 0 && $b >= 0} {
            set t1 [lindex $times [expr {$i - 1}]]
            set t2 [lindex $times $i]
            lappend out [expr {$t1 + ($t2 - $t1) * (-$a) / ($b - $a)}]
        }
    }
    return $out
}

# ----------------------------------------------------------------------
# Phases and steps
# ----------------------------------------------------------------------

# phi2 pulses in order: {start end kind d hold}; kind transfer, amplify or
# other; hold is the end of the phi1 before it
proc steppost::pulses {data} {
    set t [dict get $data time]
    set p2 [dict get $data p2]
    set high 0.0
    foreach x $p2 { if {$x > $high} { set high $x } }
    if {$high < 0.5} { fail "phi2 never rises" }
    set half [expr {$high / 2}]
    set rises [crossings $t $p2 $half 1]
    set falls [crossings $t [dict get $data p2e] $half -1]
    set holds [crossings $t [dict get $data p1e] $half -1]
    set sampled 0
    set out {}
    foreach tr $rises {
        # end of phi2: the early phase falls and the X-side switches open
        set te {}
        foreach tf $falls { if {$tf > $tr} { set te $tf; break } }
        if {$te eq {}} continue
        # end of the hold phase before it: Cs samples the residue there
        set th {}
        foreach tf $holds { if {$tf < $tr} { set th $tf } }
        set tm [expr {($tr + $te) / 2}]
        set rp [expr {[value_at $t [dict get $data rp_g] $tm] > $half}]
        set rn [expr {[value_at $t [dict get $data rn_g] $tm] > $half}]
        set sp [expr {[value_at $t [dict get $data samp_l] $tr] > $half}]
        # phases before the first sample are power-up and reset, with the
        # drivers' latches still in whatever state they woke in
        if {$sp} { set sampled 1 }
        if {!$sampled} continue
        if {$rp && $rn} { fail "both references on in the phi2 at [format %.4g $tr] s" }
        if {$rp || $rn} {
            lappend out [list $tr $te amplify [expr {$rp ? 1 : -1}] $th]
        } elseif {$sp} {
            lappend out [list $tr $te transfer 0 $th]
        } else {
            lappend out [list $tr $te other 0 $th]
        }
    }
    return $out
}

proc steppost::median {xs} {
    set s [lsort -real $xs]
    set n [llength $s]
    if {$n % 2} { return [lindex $s [expr {$n / 2}]] }
    return [expr {([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]]) / 2.0}]
}

# ----------------------------------------------------------------------
# Gain and offset
# ----------------------------------------------------------------------

# least squares y' = b y + c + g d over {y y' d}; returns {b c g rms max}
proc steppost::fit {points} {
    set nplus 0
    set nminus 0
    foreach side {1 -1} {
        set ys {}
        foreach p $points { if {[lindex $p 2] == $side} { lappend ys [lindex $p 0] } }
        if {[llength $ys] < 2} { fail "fewer than two steps with D = $side" }
        set s [lsort -real $ys]
        if {[lindex $s end] - [lindex $s 0] < 0.1} { fail "steps with D = $side span less than 0.1 V" }
    }
    # normal equations, unknowns b c g
    set m [lrepeat 3 [lrepeat 3 0.0]]
    set r [lrepeat 3 0.0]
    foreach p $points {
        lassign $p y y1 d
        set row [list $y 1.0 $d]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset r $i [expr {[lindex $r $i] + [lindex $row $i] * $y1}]
        }
    }
    set x [solve $m $r]
    lassign $x b c g
    set ss 0.0
    set worst 0.0
    foreach p $points {
        lassign $p y y1 d
        set e [expr {$y1 - ($b * $y + $c + $g * $d)}]
        set ss [expr {$ss + $e * $e}]
        if {abs($e) > $worst} { set worst [expr {abs($e)}] }
    }
    return [list $b $c $g [expr {sqrt($ss / [llength $points])}] $worst]
}

# Gaussian elimination with partial pivoting, n x n
proc steppost::solve {m r} {
    set n [llength $r]
    for {set k 0} {$k < $n} {incr k} {
        set p $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $m $i $k]) > abs([lindex $m $p $k])} { set p $i }
        }
        if {abs([lindex $m $p $k]) < 1e-12} { fail "the fit is singular" }
        if {$p != $k} {
            set tmp [lindex $m $k]; lset m $k [lindex $m $p]; lset m $p $tmp
            set tmp [lindex $r $k]; lset r $k [lindex $r $p]; lset r $p $tmp
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [expr {[lindex $m $i $k] / [lindex $m $k $k]}]
            for {set j $k} {$j < $n} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $k $j]}]
            }
            lset r $i [expr {[lindex $r $i] - $f * [lindex $r $k]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $r $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set s [expr {$s - [lindex $m $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$s / [lindex $m $i $i]}]
    }
    return $x
}

# ----------------------------------------------------------------------
# Settling of a stretched step
# ----------------------------------------------------------------------

# tau from ln|err| over points first..last; returns seconds
proc steppost::fit_tau {ts es first last} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set x [expr {[lindex $ts $i] - [lindex $ts $first]}]
        set y [expr {log(abs([lindex $es $i]))}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 5} { fail "fewer than five points in the settling tail" }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den <= 0} { fail "settling tail has no time span" }
    set k [expr {($n * $sxy - $sx * $sy) / $den}]
    if {$k >= 0} { fail "settling tail does not decay" }
    return [expr {-1.0 / $k}]
}

# Settling of one stretched step from tr to te, the normal phase being tn long.
# Returns {settle_err slew tau step}.
#   settled value  y(tr + 2 tn), before the stretched phase's strobe
#   settle_err     y(tr + tn) - settled value: the error at a normal end of
#                  phi2, read read_lead early as every phase end is
#   tau            time constant of ln|err| between 5% and 0.5% of the step
#   slew           tr until the output follows that exponential: the local
#                  time constant |err| / |d err/dt| stays within 10% of tau
proc steppost::settling {data tr te tn} {
    variable fit_hi
    variable fit_lo
    variable follow
    variable strobe_guard
    variable read_lead
    set t [dict get $data time]
    set v [dict get $data vres]
    set tsettled [expr {$tr + 2 * $tn}]
    if {$tsettled > $te - $strobe_guard} { fail "stretched phi2 at [format %.4g $tr] s is too short" }
    set yinf [value_at $t $v $tsettled]
    set y0 [value_at $t $v $tr]
    set step [expr {$yinf - $y0}]
    if {abs($step) < 0.01} { fail "stretched step at [format %.4g $tr] s moves less than 10 mV" }
    set err_end [expr {[value_at $t $v [expr {$tr + $tn - $read_lead}]] - $yinf}]

    # points of the phase, with their error
    set i0 [expr {[index_at $t $tr] + 1}]
    set i1 [index_at $t $tsettled]
    set ts [lrange $t $i0 $i1]
    set es {}
    foreach x [lrange $v $i0 $i1] { lappend es [expr {$x - $yinf}] }
    set n [llength $ts]
    if {$n < 20} { fail "only $n points in the stretched phase at [format %.4g $tr] s" }
    set hi [expr {$fit_hi * abs($step)}]
    set lo [expr {$fit_lo * abs($step)}]

    # local time constant at each inner point (0 where the output moves away)
    set tloc [list 0.0]
    for {set i 1} {$i < $n - 1} {incr i} {
        # three-point derivative on an uneven grid
        set h1 [expr {[lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        set h2 [expr {[lindex $ts [expr {$i + 1}]] - [lindex $ts $i]}]
        set e0 [lindex $es [expr {$i - 1}]]
        set e [lindex $es $i]
        set e2 [lindex $es [expr {$i + 1}]]
        set de [expr {($h1 * $h1 * $e2 - $h2 * $h2 * $e0 + ($h2 * $h2 - $h1 * $h1) * $e) / ($h1 * $h2 * ($h1 + $h2))}]
        if {$de * $e >= 0} {
            lappend tloc 0.0
        } else {
            lappend tloc [expr {-$e / $de}]
        }
    }
    lappend tloc 0.0

    # tail window: from the first point inside hi to the first inside lo,
    # cut at a change of sign; moved later while the tail is not yet followed
    set first -1
    for {set i 0} {$i < $n} {incr i} {
        if {abs([lindex $es $i]) <= $hi} { set first $i; break }
    }
    if {$first < 0} { fail "stretched step at [format %.4g $tr] s never comes within 5% of its end" }
    for {set pass 0} {$pass < 4} {incr pass} {
        set s0 [expr {[lindex $es $first] > 0 ? 1 : -1}]
        set last $first
        for {set i [expr {$first + 1}]} {$i < $n} {incr i} {
            set e [lindex $es $i]
            if {$e * $s0 <= 0 || abs($e) < $lo} break
            set last $i
        }
        set tau [fit_tau $ts $es $first $last]
        # last point before the window's end that does not follow the exponential
        set stop -1
        for {set i [expr {min($last, $n - 2)}]} {$i >= 1} {incr i -1} {
            set x [lindex $tloc $i]
            if {$x <= 0 || $x > $follow * $tau} { set stop $i; break }
        }
        if {$stop < $first} break
        set first [expr {$stop + 1}]
        if {$last - $first < 4} { fail "no exponential tail in the stretched step at [format %.4g $tr] s" }
    }
    set slew_end [lindex $ts [expr {max($stop + 1, 0)}]]
    return [list $err_end [expr {$slew_end - $tr}] $tau $step]
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

# Steps of the record: each amplify phase follows a transfer or another step;
# its input is the residue held at the end of the phi1 between them. From the
# phi2 pulses {tr te kind d th} and the record's columns, a dict a step:
# index tr te d y yend shift cm conv first (first: the phase before is the
# sample transfer; conv counts the transfers so far)
proc steppost::step_records {pulses times vres vocm} {
    variable read_lead
    set steps {}
    set prev {}
    set index 0
    set conv 0
    foreach p $pulses {
        lassign $p tr te kind d th
        if {$kind eq "amplify"} {
            if {$prev eq {} || [lindex $prev 2] eq "other"} {
                fail "step at [format %.4g $tr] s follows no sample or step"
            }
            set first [expr {[lindex $prev 2] eq "transfer"}]
            if {$first} { incr conv }
            if {$th eq {} || $th < [lindex $prev 1]} {
                fail "no hold phase before the step at [format %.4g $tr] s"
            }
            set yprev [value_at $times $vres [expr {[lindex $prev 1] - $read_lead}]]
            set y [value_at $times $vres [expr {$th - $read_lead}]]
            set yend [value_at $times $vres [expr {$te - $read_lead}]]
            set cm [value_at $times $vocm $te]
            set shift [expr {[lindex $prev 2] eq "amplify" ? $y - $yprev : ""}]
            lappend steps [dict create index $index tr $tr te $te d $d y $y yend $yend shift $shift cm $cm \
                               conv $conv first $first]
        }
        set prev $p
        incr index
    }
    return $steps
}

# the step record's figures and notes, as printed lines
proc steppost::figures {data} {
    variable vref
    set t [dict get $data time]
    set v [dict get $data vres]
    set ps [pulses $data]

    set steps [step_records $ps $t $v [dict get $data vocm]]

    # a step's output, held: the input of the step in the very next phase
    set held {}
    foreach s $steps { dict set held [dict get $s index] [dict get $s y] }
    if {[llength $steps] == 0} { fail "no step in the record" }
    set durs {}
    foreach s $steps { lappend durs [expr {[dict get $s te] - [dict get $s tr]}] }
    set tn [median $durs]
    set normal {}
    set stretched {}
    set shift 0.0
    foreach s $steps {
        set sh [dict get $s shift]
        if {$sh ne {} && abs($sh) > $shift} { set shift [expr {abs($sh)}] }
        if {[dict get $s te] - [dict get $s tr] > 1.5 * $tn} {
            lappend stretched $s
        } elseif {[dict exists $held [expr {[dict get $s index] + 1}]]} {
            set y1 [dict get $held [expr {[dict get $s index] + 1}]]
            lappend normal [list [dict get $s y] $y1 [dict get $s d] [dict get $s yend] [dict get $s cm]]
        }
    }
    if {[llength $stretched] == 0} { fail "no stretched step in the record" }

    # y' = b y + c + g D over the normal steps that another step follows, residues differential: y held at
    # the end of the phi1 before the step (what Cs samples), y' at the end of the next phi1, held to held
    # as the converter carries a residue from step to step
    lassign [fit $normal] b c g rms worst
    if {$b < 1.1} { fail "slope [format %.4f $b] is no gain above 1" }
    set offset [expr {$c / (1.0 - $b)}]
    set h [expr {-$g / (($b - 1.0) * $vref)}]

    set out {}
    foreach p $normal {
        lassign $p y y1 d yend cm
        lappend out [format "note: step y %+.6f V  y' %+.6f V  D %+d  end of phi2 %+.6f V  common mode %.4f V" \
            $y $y1 $d $yend $cm]
    }
    lappend out [format "beta_eff = %.6f" $b]
    # the residue error that a step reproduces, against which the comparator's threshold is judged
    lappend out [format "offset_mv = %.4f" [expr {1000 * $offset}]]
    # the reference term against its ideal
    lappend out [format "dac_gain = %.6f" $h]
    lappend out [format "fit_rms_mv = %.4f" [expr {1000 * $rms}]]
    lappend out [format "fit_max_mv = %.4f" [expr {1000 * $worst}]]
    # largest move of the residue from the end of a step's phi2 to the end of the next phi1
    lappend out [format "hold_shift_mv = %.4f" [expr {1000 * $shift}]]

    # Output common mode at the end of phi2, largest less least, over every step after the first
    # conversion, which starts while the common mode still settles from power-up
    set hi {}
    set lo {}
    foreach s $steps {
        if {[dict get $s conv] < 2} continue
        if {$hi eq {} || [dict get $s cm] > [dict get $hi cm]} { set hi $s }
        if {$lo eq {} || [dict get $s cm] < [dict get $lo cm]} { set lo $s }
    }
    if {$hi eq {}} { fail "no step after the first conversion" }
    foreach s [list $hi $lo] w {highest least} {
        lappend out [format "note: %s common mode %.4f V at the end of phi2, residue %+.4f V" \
            $w [dict get $s cm] [dict get $s yend]]
    }
    lappend out [format "cm_spread_mv = %.4f" [expr {1000 * ([dict get $hi cm] - [dict get $lo cm])}]]
    lappend out [format "phase_ns = %.3f" [expr {1e9 * $tn}]]

    # settling of each stretched step (_sN_), then the worst
    set k 0
    set w_err {}; set w_slew {}; set w_tau {}
    foreach s $stretched {
        incr k
        lassign [settling $data [dict get $s tr] [dict get $s te] $tn] err slew tau step
        set dir [expr {$step > 0 ? "up" : "down"}]
        lappend out [format "note: stretched step %d moves %s by %.4f V" $k $dir $step]
        lappend out [format "settle_err_s%d_mv = %.5f" $k [expr {1000 * $err}]]
        lappend out [format "slew_s%d_ns = %.3f" $k [expr {1e9 * $slew}]]
        lappend out [format "tau_s%d_ns = %.4f" $k [expr {1e9 * $tau}]]
        if {$w_err eq {} || abs($err) > $w_err} { set w_err [expr {abs($err)}] }
        if {$w_slew eq {} || $slew > $w_slew} { set w_slew $slew }
        if {$w_tau eq {} || $tau > $w_tau} { set w_tau $tau }
    }
    lappend out [format "settle_err_mv = %.5f" [expr {1000 * $w_err}]]
    lappend out [format "slew_ns = %.3f" [expr {1e9 * $w_slew}]]
    lappend out [format "tau_ns = %.4f" [expr {1e9 * $w_tau}]]
    return $out
}

proc steppost::main {path} {
    puts [join [figures [read_wave $path]] \n]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[llength $::argv] >= 1} {
        set dir [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        steppost::fail "no folder given and SIGNOFF_DIR is not set"
    }
    steppost::main [file join $dir step_wave.txt]
}
