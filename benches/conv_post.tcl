#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# conv_post.tcl    Figures of the whole-converter run
# ----------------------------------------------------------------------

namespace eval convpost {
    # differential input of each scheduled conversion, volts, in the deck's order
    variable levels    {0 0.68 0.75 -0.60 -0.75 0.60 -0.36 -0.12 0.12 0.36}
    variable line_pts  {0 1}
    variable err_pts   {3 5 6 7 8 9}
    variable clip_hi   2
    variable clip_lo   4
    variable fs_volts  1.4
    variable fs_codes  4096.0
    variable slope_tol 0.02
}

proc convpost::fail {msg} {
    puts stderr "conv_post: $msg"
    exit 1
}

# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

proc convpost::parse_line {line lineno} {
    if {[string match "#*" [string trim $line]]} { return {} }
    set words [lsearch -all -inline -not -exact [split [string trim $line]] {}]
    if {[llength $words] == 0} { return {} }
    set kind [lindex $words 0]
    if {$kind ni {conv est}} { fail "line $lineno: unknown record '$kind'" }
    if {[llength $words] % 2 != 0} { fail "line $lineno: odd number of fields" }
    set rec [dict create kind $kind index [lindex $words 1]]
    foreach {k v} [lrange $words 2 end] { dict set rec $k $v }
    if {![string is integer -strict [dict get $rec index]]} { fail "line $lineno: index is not an integer" }

    if {$kind eq "est"} {
        foreach k {beta ok} {
            if {![dict exists $rec $k]} { fail "line $lineno: field '$k' missing" }
        }
        if {![string is double -strict [dict get $rec beta]]} { fail "line $lineno: beta is not a number" }
        return $rec
    }

    foreach k {value code ovr beta ready cal_err calmode t_us level} {
        if {![dict exists $rec $k]} { fail "line $lineno: field '$k' missing" }
    }
    foreach k {value code ovr ready cal_err calmode level} {
        if {![string is integer -strict [dict get $rec $k]]} { fail "line $lineno: '$k' is not an integer" }
    }
    foreach k {beta t_us} {
        if {![string is double -strict [dict get $rec $k]]} { fail "line $lineno: $k is not a number" }
    }
    set v [dict get $rec value]
    if {$v < 0 || $v > 4095} { fail "line $lineno: value $v outside 0..4095" }
    return $rec
}

proc convpost::read_records {path} {
    if {![file readable $path]} { fail "no record file $path" }
    set fh [open $path r]
    set recs {}
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set rec [parse_line $line $n]
        if {$rec ne {}} { lappend recs $rec }
    }
    close $fh
    return $recs
}

# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

# Distance of each level from the line through the 0 V and +0.68 V values, in 10-bit LSB. A line more than
# 2% off 4096 codes per 1.4 V means no working conversion (a dead converter puts every level on a flat line).
proc convpost::measure {values} {
    variable levels
    variable line_pts
    variable err_pts
    variable fs_volts
    variable fs_codes
    variable slope_tol

    lassign $line_pts i0 i1
    set v0    [lindex $values $i0]
    set slope [expr {([lindex $values $i1] - $v0) / double([lindex $levels $i1] - [lindex $levels $i0])}]
    set ideal [expr {$fs_codes / $fs_volts}]
    set slope_err [expr {($slope / $ideal - 1.0) * 100.0}]
    if {abs($slope_err) > $slope_tol * 100.0} {
        fail [format "slope %.1f codes/V is %.2f%% from %.1f: no working conversion" $slope $slope_err $ideal]
    }

    set err 0.0
    set errs {}
    foreach i $err_pts {
        set e [expr {abs([lindex $values $i] - ($v0 + $slope * [lindex $levels $i])) / 4.0}]
        dict set errs $i $e
        if {$e > $err} { set err $e }
    }
    return [dict create err_lsb $err slope_err_pct $slope_err errs $errs]
}

proc convpost::main {path} {
    variable levels
    variable clip_hi
    variable clip_lo

    set recs [read_records $path]
    set convs {}
    set ests {}
    foreach r $recs {
        if {[dict get $r kind] eq "est"} {
            lappend ests $r
        } elseif {[dict get $r calmode] == 0} {
            lappend convs $r
        }
    }
    if {[llength $ests] == 0} { fail "no estimation record: beta was never estimated" }
    set need [llength $levels]
    if {[llength $convs] < $need} { fail "[llength $convs] conversions recorded, the schedule has $need" }
    set convs [lrange $convs 0 [expr {$need - 1}]]

    # schedule: conversion k sampled level k, every 4 us
    set k 0
    set tprev {}
    foreach r $convs {
        if {[dict get $r level] != $k} {
            fail "conversion [dict get $r index] sampled level [dict get $r level], the schedule's is $k: levels out of step"
        }
        set t [dict get $r t_us]
        if {$tprev ne {} && abs($t - $tprev - 4.0) > 0.01} {
            fail "conversion [dict get $r index] ends [format %.3f [expr {$t - $tprev}]] us after the one before, not 4 us: levels out of step"
        }
        set tprev $t
        incr k
    }

    # a failed estimation voids the run
    foreach r $convs {
        if {[dict get $r cal_err] != 0} { fail "conversion [dict get $r index]: cal_err is set, the estimation failed" }
        if {[dict get $r ready] != 1} { fail "conversion [dict get $r index]: ready is low" }
    }

    set values {}
    foreach r $convs { lappend values [dict get $r value] }
    set fig [measure $values]
    set errs [dict get $fig errs]
    set hi [lindex $convs $clip_hi]
    set lo [lindex $convs $clip_lo]

    puts [format "err_lsb = %.4f" [dict get $fig err_lsb]]
    puts [format "beta = %.6f" [dict get [lindex $convs end] beta]]
    puts [format "slope_err_pct = %.4f" [dict get $fig slope_err_pct]]
    puts [format "recover_hi_lsb = %.4f" [dict get $errs [expr {$clip_hi + 1}]]]
    puts [format "recover_lo_lsb = %.4f" [dict get $errs [expr {$clip_lo + 1}]]]
    puts "clip_hi_code = [dict get $hi code]"
    puts "clip_lo_code = [dict get $lo code]"
    puts "ovr_hi = [dict get $hi ovr]"
    puts "ovr_lo = [dict get $lo ovr]"
    puts "n_est = [llength $ests]"
    set i 0
    foreach r $ests {
        puts [format "est%d_beta = %.6f" $i [dict get $r beta]]
        incr i
    }
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[llength $::argv] >= 1} {
        set path [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) conv_results.txt]
    } else {
        convpost::fail "no file given and SIGNOFF_DIR is not set"
    }
    convpost::main $path
}
