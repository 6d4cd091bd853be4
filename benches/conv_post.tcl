#!/usr/bin/env tclsh
# conv_post.tcl: the conv bench's measurement. Reads the controller's record of one whole-converter run
# (conv_results.txt, written by benches/conv_ctrl.sv in the run folder) and prints:
#   err_lsb    largest distance of the six levels -0.60 -0.36 -0.12 +0.12 +0.36 +0.60 V from the line through
#              the 0 V and +0.68 V values, in 10-bit LSB, read from the 12-bit value (architecture.md, Benches)
#   beta       the radix the controller estimated and decodes with
#   slope_err_pct, recover_lsb, clip_hi_code, clip_lo_code, ovr_hi, ovr_lo   (clipping and recovery, review R4)
# It prints no figure and exits 1 when the run cannot stand as a converter: a missing or garbled record, fewer
# conversions than the schedule, an estimation that failed (cal_err) or never finished (ready low), or a line
# whose slope is more than 2% from 4096 codes per 1.4 V (a dead or stuck converter gives a flat line on which
# every level lies), or conversions that did not sample the levels of the schedule in order or did not follow
# each other every 4 us (levels out of step).
# Usage: tclsh benches/conv_post.tcl ?FILE?   (default: $SIGNOFF_DIR/conv_results.txt)

namespace eval convpost {
    # Differential input of each scheduled conversion, volts (benches/conv.sp applies them in this order)
    variable levels {0 0.68 -0.60 -0.36 -0.12 0.12 0.36 0.60 0.75 -0.75 0}
    variable fs_volts 1.4
    variable fs_codes 4096.0
    variable slope_tol 0.02
}

proc convpost::fail {msg} {
    puts stderr "conv_post: $msg"
    exit 1
}

# Parse one record line into a dict; any line that is not a known record is an error.
proc convpost::parse_line {line lineno} {
    if {[string match "#*" [string trim $line]]} { return {} }
    set words [split [string trim $line]]
    set words [lsearch -all -inline -not -exact $words {}]
    if {[llength $words] == 0} { return {} }
    set kind [lindex $words 0]
    if {$kind ni {conv est}} { fail "line $lineno: unknown record '$kind'" }
    if {[llength $words] % 2 != 0} { fail "line $lineno: odd number of fields" }
    set rec [dict create kind $kind index [lindex $words 1]]
    foreach {k v} [lrange $words 2 end] { dict set rec $k $v }
    if {![string is integer -strict [dict get $rec index]]} { fail "line $lineno: index is not an integer" }
    if {$kind eq "conv"} {
        foreach k {value code ovr beta ready cal_err calmode t_us level} {
            if {![dict exists $rec $k]} { fail "line $lineno: field '$k' missing" }
        }
        foreach k {value code ovr ready cal_err calmode level} {
            if {![string is integer -strict [dict get $rec $k]]} { fail "line $lineno: '$k' is not an integer" }
        }
        if {![string is double -strict [dict get $rec beta]]} { fail "line $lineno: beta is not a number" }
        if {![string is double -strict [dict get $rec t_us]]} { fail "line $lineno: t_us is not a number" }
        set v [dict get $rec value]
        if {$v < 0 || $v > 4095} { fail "line $lineno: value $v outside 0..4095" }
    }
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

# The measurement itself, on a list of the scheduled conversions' 12-bit values (same order as levels).
# Returns a dict of figures; fails on a flat or wrong-slope line.
proc convpost::measure {values} {
    variable levels
    variable fs_volts
    variable fs_codes
    variable slope_tol
    set v0 [lindex $values 0]
    set vfs [lindex $values 1]
    set slope [expr {($vfs - $v0) / double([lindex $levels 1])}]
    set ideal [expr {$fs_codes / $fs_volts}]
    set slope_err [expr {($slope / $ideal - 1.0) * 100.0}]
    if {abs($slope_err) > $slope_tol * 100.0} {
        fail [format "slope %.1f codes/V is %.2f%% from %.1f: no working conversion" $slope $slope_err $ideal]
    }
    set err 0.0
    foreach i {2 3 4 5 6 7} {
        set line_value [expr {$v0 + $slope * [lindex $levels $i]}]
        set e [expr {abs([lindex $values $i] - $line_value) / 4.0}]
        if {$e > $err} { set err $e }
    }
    return [dict create err_lsb $err slope_err_pct $slope_err]
}

proc convpost::main {path} {
    variable levels
    set recs [read_records $path]
    set convs {}
    set nest 0
    foreach r $recs {
        if {[dict get $r kind] eq "est"} { incr nest; continue }
        if {[dict get $r calmode] == 0} { lappend convs $r }
    }
    if {$nest == 0} { fail "no estimation record: beta was never estimated" }
    set need [llength $levels]
    if {[llength $convs] < $need} { fail "[llength $convs] conversions recorded, the schedule has $need" }
    set convs [lrange $convs 0 [expr {$need - 1}]]
    # the deck applies level i during conversion i (the controller's top names the level it applied), and the
    # conversions follow each other every 4 us
    set k 0
    foreach r $convs {
        if {[dict get $r level] != $k} {
            fail "conversion [dict get $r index] sampled level [dict get $r level], the schedule's is $k: levels out of step"
        }
        incr k
    }
    set tprev {}
    foreach r $convs {
        set t [dict get $r t_us]
        if {$tprev ne {} && abs($t - $tprev - 4.0) > 0.01} {
            fail "conversion [dict get $r index] ends [format %.3f [expr {$t - $tprev}]] us after the one before, not 4 us: levels out of step"
        }
        set tprev $t
    }
    foreach r $convs {
        if {[dict get $r cal_err] != 0} { fail "conversion [dict get $r index]: cal_err is set, the estimation failed" }
        if {[dict get $r ready] != 1} { fail "conversion [dict get $r index]: ready is low" }
    }
    set values {}
    foreach r $convs { lappend values [dict get $r value] }
    set fig [measure $values]
    set hi [lindex $convs 8]
    set lo [lindex $convs 9]
    set rec [expr {abs([dict get [lindex $convs 10] value] - [lindex $values 0]) / 4.0}]
    puts [format "err_lsb = %.4f" [dict get $fig err_lsb]]
    puts [format "beta = %.6f" [dict get [lindex $convs end] beta]]
    puts [format "slope_err_pct = %.4f" [dict get $fig slope_err_pct]]
    puts [format "recover_lsb = %.4f" $rec]
    puts "clip_hi_code = [dict get $hi code]"
    puts "clip_lo_code = [dict get $lo code]"
    puts "ovr_hi = [dict get $hi ovr]"
    puts "ovr_lo = [dict get $lo ovr]"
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
