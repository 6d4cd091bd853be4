#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# loop_pm.tcl    Loop margins of the MDAC from double injection
# ----------------------------------------------------------------------

namespace eval looppm {
    variable states {transfer hold amplify reset}
    # the reset state shorts the outputs to vcm and may close no loop; every other state must
    variable may_open {reset}
    variable pi [expr {acos(-1.0)}]
}

proc looppm::fail {msg} {
    puts stderr "loop_pm: $msg"
    exit 1
}

proc looppm::cdiv {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { fail "division by zero in the loop-gain formula" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Reads one wrdata file (f re(Tv) im(Tv) f re(Ti) im(Ti)); returns a list of {f Tre Tim}.
# Tv = -v(return) / v(forward) with a series voltage at the break, Ti = i(return) / i(forward) with a
# shunt current; Middlebrook's double injection gives T = (Tv Ti - 1) / (Tv + Ti + 2).
proc looppm::read_loop {path} {
    if {![file readable $path]} { fail "missing $path" }
    set fh [open $path r]
    set rows {}
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        if {[llength $w] != 6} { fail "$path line $n: [llength $w] columns, expected 6" }
        foreach x $w {
            if {![string is double -strict $x]} { fail "$path line $n: '$x' is not a number" }
        }
        lassign $w f vr vi f2 ir ii
        if {$f <= 0 || abs($f - $f2) > 1e-6 * $f} { fail "$path line $n: frequency columns disagree" }
        # T = (Tv Ti - 1) / (Tv + Ti + 2)
        set nr [expr {$vr * $ir - $vi * $ii - 1.0}]
        set ni [expr {$vr * $ii + $vi * $ir}]
        set dr [expr {$vr + $ir + 2.0}]
        set di [expr {$vi + $ii}]
        lassign [cdiv $nr $ni $dr $di] tr ti
        lappend rows [list $f $tr $ti]
    }
    close $fh
    if {[llength $rows] < 10} { fail "$path: only [llength $rows] frequencies" }
    return $rows
}

# Phase margin 180 + phase(T) where |T| first falls through 1 (log-interpolated), phase unwrapped from the
# lowest frequency. Returns {pm_deg ugf_hz}, or {} for a state with no loop (|T| < 1 at the lowest frequency).
proc looppm::margin {rows name} {
    variable pi
    set prev_ph {}
    set unwrapped {}
    set mags {}
    foreach r $rows {
        lassign $r f tr ti
        set ph [expr {atan2($ti, $tr) * 180.0 / $pi}]
        if {$prev_ph ne {}} {
            set base [lindex $unwrapped end]
            set d [expr {$ph - $prev_ph}]
            while {$d > 180} { set d [expr {$d - 360}] }
            while {$d < -180} { set d [expr {$d + 360}] }
            lappend unwrapped [expr {$base + $d}]
        } else {
            lappend unwrapped $ph
        }
        set prev_ph $ph
        lappend mags [expr {hypot($tr, $ti)}]
    }
    if {[lindex $mags 0] < 1.0} { return {} }
    if {abs([lindex $unwrapped 0]) > 45.0} {
        fail "$name: low-frequency phase [format %.1f [lindex $unwrapped 0]] deg: not a negative-feedback loop"
    }
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set m1 [lindex $mags [expr {$k - 1}]]
        set m2 [lindex $mags $k]
        if {$m1 >= 1.0 && $m2 < 1.0} {
            set f1 [lindex $rows [expr {$k - 1}] 0]
            set f2 [lindex $rows $k 0]
            set a [expr {log($m1) / (log($m1) - log($m2))}]
            set fc [expr {exp(log($f1) + $a * (log($f2) - log($f1)))}]
            set p1 [lindex $unwrapped [expr {$k - 1}]]
            set p2 [lindex $unwrapped $k]
            set pc [expr {$p1 + $a * ($p2 - $p1)}]
            return [list [expr {180.0 + $pc}] $fc]
        }
    }
    fail "$name: |T| does not fall through 1 inside the sweep"
}

proc looppm::main {dir states} {
    # figures are printed only once every state has been read and judged
    set out {}
    set worst [dict create dm {} cm {}]
    foreach s $states {
        foreach mode {dm cm} {
            set rows [read_loop [file join $dir loop_${s}_${mode}.txt]]
            set m [margin $rows "$s $mode"]
            if {$m eq {}} {
                if {$s ni $looppm::may_open} {
                    fail "$s $mode closes no loop (|T| < 1 at the lowest frequency): a failed operating point"
                }
                lappend out "note: $s $mode closes no loop (|T| < 1 at the lowest frequency)"
                continue
            }
            lassign $m pm fc
            lappend out [format "pm_%s_%s_deg = %.2f" $s $mode $pm]
            lappend out [format "ugf_%s_%s_mhz = %.3f" $s $mode [expr {$fc / 1e6}]]
            set w [dict get $worst $mode]
            if {$w eq {} || $pm < $w} { dict set worst $mode $pm }
        }
    }
    foreach mode {dm cm} {
        if {[dict get $worst $mode] eq {}} { fail "no state closes a $mode loop" }
    }
    lappend out [format "pm_deg = %.2f" [dict get $worst dm]]
    lappend out [format "cm_pm_deg = %.2f" [dict get $worst cm]]
    puts [join $out \n]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    set dir {}
    if {[llength $::argv] >= 1} {
        set dir [lindex $::argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        looppm::fail "no folder given and SIGNOFF_DIR is not set"
    }
    set st $looppm::states
    if {[llength $::argv] > 1} { set st [lrange $::argv 1 end] }
    looppm::main $dir $st
}
