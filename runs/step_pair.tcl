#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# step_pair.tcl    Radix estimate of one forced pair, and its parts
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] .. benches step_post.tcl]

namespace eval pair {
    # decisions of a conversion: 14 steps and the last comparison
    variable ndec 15
    # the engine's search window
    variable lo 1.5
    variable hi 2.0
}

proc pair::fail {msg} {
    puts stderr "step_pair: $msg"
    exit 1
}

# ----------------------------------------------------------------------
# Estimation
# ----------------------------------------------------------------------

# e(beta) = sum over n of (dA_n - dB_n) beta^(N - n), decisions +1 / -1
proc pair::error_at {da db beta} {
    set n [llength $da]
    set e 0.0
    for {set k 0} {$k < $n} {incr k} {
        set s [expr {[lindex $da $k] - [lindex $db $k]}]
        set e [expr {$e + $s * pow($beta, $n - 1 - $k)}]
    }
    return $e
}

# The engine's bisection on the sign of e, carried to 2^-40 rather than its
# 2^-16, so that the root itself is compared. Fails where e(1.5) < 0 < e(2.0)
# does not hold.
proc pair::estimate {da db} {
    variable lo
    variable hi
    if {[llength $da] != [llength $db] || [llength $da] < 2} { fail "decision strings of unequal or short length" }
    foreach d [concat $da $db] {
        if {$d != 1 && $d != -1} { fail "decision '$d' is not +1 or -1" }
    }
    set a $lo
    set b $hi
    if {!([error_at $da $db $a] < 0 && [error_at $da $db $b] > 0)} {
        fail "no bracket: e($lo) and e($hi) do not change sign upward"
    }
    for {set k 0} {$k < 40} {incr k} {
        set m [expr {($a + $b) / 2.0}]
        if {[error_at $da $db $m] < 0} { set a $m } else { set b $m }
    }
    return [expr {($a + $b) / 2.0}]
}

# ----------------------------------------------------------------------
# Model of a pair
# ----------------------------------------------------------------------

# Held residue to held residue y' = b y + k y^3 + c + g D, the first step with
# g1 in place of g; D +1 forced in A and -1 in B, then the sign of the
# residue. y0 is {A B}, the residues held before the first step. Returns the
# estimate.
proc pair::model {b k c g g1 y0} {
    variable ndec
    set strings {}
    foreach d1 {1 -1} y [lrange $y0 0 1] {
        set ds [list $d1]
        set y [expr {$b * $y + $k * $y ** 3 + $c + $g1 * $d1}]
        for {set n 2} {$n <= $ndec} {incr n} {
            set d [expr {$y >= 0 ? 1 : -1}]
            lappend ds $d
            set y [expr {$b * $y + $k * $y ** 3 + $c + $g * $d}]
        }
        lappend strings $ds
    }
    return [estimate {*}$strings]
}

# least squares y' = b y + k y^3 + c + g D over {y y1 d}; returns
# {b k c g rms max}
proc pair::fit_cubic {points} {
    set m [lrepeat 4 [lrepeat 4 0.0]]
    set r [lrepeat 4 0.0]
    foreach p $points {
        lassign $p y y1 d
        set row [list $y [expr {$y ** 3}] 1.0 $d]
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
            lset r $i [expr {[lindex $r $i] + [lindex $row $i] * $y1}]
        }
    }
    set x [steppost::solve $m $r]
    lassign $x b k c g
    set ss 0.0
    set worst 0.0
    foreach p $points {
        lassign $p y y1 d
        set e [expr {$y1 - ($b * $y + $k * $y ** 3 + $c + $g * $d)}]
        set ss [expr {$ss + $e * $e}]
        set worst [expr {max($worst, abs($e))}]
    }
    return [list $b $k $c $g [expr {sqrt($ss / [llength $points])}] $worst]
}

# ----------------------------------------------------------------------
# Reading the pair
# ----------------------------------------------------------------------

# conversions in order: each a list of steps {y y1 d yend}, y1 empty where
# no step follows
proc pair::conversions {data} {
    set t [dict get $data time]
    set v [dict get $data vres]
    set lead $steppost::read_lead
    set convs {}
    set cur {}
    set prev {}
    foreach p [steppost::pulses $data] {
        lassign $p tr te kind d th
        if {$kind eq "amplify"} {
            if {$prev eq {} || [lindex $prev 2] eq "other"} { fail "step at [format %.4g $tr] s follows no sample or step" }
            if {[lindex $prev 2] eq "transfer"} {
                if {$cur ne {}} { lappend convs $cur }
                set cur {}
            }
            set y [steppost::value_at $t $v [expr {$th - $lead}]]
            set yend [steppost::value_at $t $v [expr {$te - $lead}]]
            # the held output of the step before is this step's input
            if {[llength $cur] > 0} { lset cur end 1 $y }
            lappend cur [list $y {} $d $yend]
        }
        set prev $p
    }
    if {$cur ne {}} { lappend convs $cur }
    return $convs
}

proc pair::main {path} {
    variable ndec
    set data [steppost::read_wave $path]
    set convs [conversions $data]
    if {[llength $convs] != 2} { fail "[llength $convs] conversions in the record, expected 2" }
    set strings {}
    set later {}
    set first {}
    set out {}
    foreach conv $convs name {A B} {
        if {[llength $conv] != $ndec - 1} { fail "conversion $name has [llength $conv] steps, expected [expr {$ndec - 1}]" }
        set ds {}
        set k 0
        foreach s $conv {
            incr k
            lassign $s y y1 d yend
            lappend ds $d
            lappend out [format "note: %s step %2d  y %+.6f V  D %+d  end of phi2 %+.6f V  held %s" \
                $name $k $y $d $yend [expr {$y1 eq "" ? "-" : [format "%+.6f V" $y1]}]]
            if {$y1 eq ""} continue
            if {$k == 1} { lappend first [list $y $y1 $d] } else { lappend later [list $y $y1 $d] }
        }
        # the last comparison, on the last step's residue
        lappend ds [expr {[lindex $conv end 3] >= 0 ? 1 : -1}]
        lappend strings $ds
        lappend out "note: $name decisions [string map {-1 0} [join $ds {}]] (1 for +1)"
    }
    if {[lindex $strings 0 0] != 1 || [lindex $strings 1 0] != -1} { fail "first decisions are not +1 in A and -1 in B" }
    if {[llength $first] != 2} { fail "the first steps have no held outputs" }

    # later steps: the line; first steps: their reference term against it
    lassign [steppost::fit $later] b c g rms worst
    set g1 0.0
    foreach p $first {
        lassign $p y y1 d
        set g1 [expr {$g1 + ($y1 - $b * $y - $c) / $d / 2.0}]
    }
    set y0 [list [lindex $convs 0 0 0] [lindex $convs 1 0 0]]
    lappend out [format "beta_pair = %.6f" [estimate {*}$strings]]
    lappend out [format "beta_later = %.6f" $b]
    lappend out [format "later_rms_mv = %.4f" [expr {1000 * $rms}]]
    lappend out [format "later_max_mv = %.4f" [expr {1000 * $worst}]]
    lappend out [format "ref_later_mv = %.4f" [expr {-1000 * $g}]]
    lappend out [format "ref_first_excess_mv = %.4f" [expr {1000 * ($g - $g1)}]]
    lappend out [format "beta_model_uniform = %.6f" [model $b 0.0 $c $g $g $y0]]
    lappend out [format "beta_model_first = %.6f" [model $b 0.0 $c $g $g1 $y0]]
    puts [join $out \n]
}

# mdac_step's record: its normal steps (as step_post.tcl selects them) fitted
# with a cubic, and the estimate that a forced pair returns for that stage
proc pair::step_main {path} {
    set data [steppost::read_wave $path]
    set t [dict get $data time]
    set v [dict get $data vres]
    set lead $steppost::read_lead
    set steps {}
    set prev {}
    set index 0
    foreach p [steppost::pulses $data] {
        lassign $p tr te kind d th
        if {$kind eq "amplify"} {
            if {$prev eq {} || [lindex $prev 2] eq "other"} { fail "step at [format %.4g $tr] s follows no sample or step" }
            lappend steps [list $index [expr {$te - $tr}] $d [steppost::value_at $t $v [expr {$th - $lead}]]]
        }
        set prev $p
        incr index
    }
    if {[llength $steps] == 0} { fail "no step in the record" }
    set held {}
    foreach s $steps { dict set held [lindex $s 0] [lindex $s 3] }
    set tn [steppost::median [lmap s $steps {lindex $s 1}]]
    set points {}
    foreach s $steps {
        lassign $s i dur d y
        if {$dur > 1.5 * $tn || ![dict exists $held [expr {$i + 1}]]} continue
        lappend points [list $y [dict get $held [expr {$i + 1}]] $d]
    }
    if {[llength $points] < 5} { fail "[llength $points] normal steps, too few for a cubic" }
    lassign [steppost::fit $points] bl cl gl
    lassign [fit_cubic $points] b k c g rms worst
    puts [format "beta_step_linear = %.6f" $bl]
    puts [format "beta_step_small = %.6f" $b]
    puts [format "cubic_k = %.6f" $k]
    puts [format "cubic_rms_mv = %.4f" [expr {1000 * $rms}]]
    puts [format "beta_model_step = %.6f" [model $b $k $c $g $g {0.0 0.0}]]
}

# usage: step_pair.tcl [FOLDER]          the pair's record (default SIGNOFF_DIR)
#        step_pair.tcl -step FOLDER       mdac_step's record: cubic stage and its pair
#        step_pair.tcl -decisions A B     beta_pair of two strings of 1 and 0
#        step_pair.tcl -model b k c g g1 yA yB   beta_model of a stage
if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set mode [lindex $::argv 0]
    if {$mode eq "-decisions"} {
        if {[llength $::argv] != 3} { pair::fail "-decisions takes two strings" }
        set strings {}
        foreach s [lrange $::argv 1 2] {
            if {![regexp {^[01]+$} $s]} { pair::fail "decisions '$s' are not a string of 1 and 0" }
            lappend strings [lmap c [split $s {}] {expr {$c ? 1 : -1}}]
        }
        puts [format "beta_pair = %.6f" [pair::estimate {*}$strings]]
    } elseif {$mode eq "-step"} {
        if {[llength $::argv] != 2} { pair::fail "-step takes one folder" }
        pair::step_main [file join [lindex $::argv 1] step_wave.txt]
    } elseif {$mode eq "-model"} {
        set args [lrange $::argv 1 end]
        if {[llength $args] != 7} { pair::fail "-model takes b k c g g1 yA yB" }
        foreach x $args {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $x]} { pair::fail "'$x' is not a number" }
        }
        lassign $args b k c g g1 ya yb
        puts [format "beta_model = %.6f" [pair::model $b $k $c $g $g1 [list $ya $yb]]]
    } else {
        if {$mode ne ""} {
            set dir $mode
        } elseif {[info exists ::env(SIGNOFF_DIR)]} {
            set dir $::env(SIGNOFF_DIR)
        } else {
            pair::fail "no folder given and SIGNOFF_DIR is not set"
        }
        pair::main [file join $dir step_wave.txt]
    }
}
