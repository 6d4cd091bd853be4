#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of loop_pm.tcl
# ----------------------------------------------------------------------

set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases loop_pm]
set meas [file join $root benches loop_pm.tcl]
proc run_meas {args} {
    global meas
    return [testlib::run_tcl $meas {*}$args]
}

# 1. synthetic cases
set expect {}
set fh [open [file join $cases expect.txt] r]
while {[gets $fh line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    lassign $line c fig val
    dict lappend expect $c [list $fig $val]
}
close $fh
dict for {c items} $expect {
    lassign [run_meas [file join $cases $c]] rc out
    foreach it $items {
        lassign $it fig val
        if {$fig eq "exit"} {
            result [expr {$rc == $val && ![regexp {pm_deg =} $out]}] "$c exit" "exit $rc, expected $val, no figures"
            continue
        }
        if {$rc != 0} { result 0 "$c $fig" "measurement failed: $out"; continue }
        if {![regexp -line "^$fig = (\\S+)" $out -> got]} { result 0 "$c $fig" "not printed"; continue }
        result [expr {abs($got - $val) < 0.2}] "$c $fig" "$got, known $val"
    }
}

# 2. end to end through ngspice
set work [file join $root build tests loop]
file delete -force $work
file mkdir $work
set deck [file join $cases known_loop.sp]
# ngspice's exit status and stderr carry warnings too: the run is judged by the files it must write
catch {exec sh -c "cd '$work' && ngspice -b '$deck'" 2>@1} out
if {![file exists [file join $work loop_known_dm.txt]]} {
    result 0 "known_loop ngspice" "no record written: $out"
} else {
    lassign [run_meas $work known] rc out
    # closed form: T = gm/(1 + j w r2 c2) / (G + j w C)
    set pi [expr {acos(-1.0)}]
    foreach {mode gm} {dm 2e-3 cm 6e-4} {
        set G [expr {1/100e3 + 1/1e6}]
        set C 300e-15
        set tau [expr {1e3 * 100e-15}]
        set lo 1e3; set hi 1e11
        for {set i 0} {$i < 200} {incr i} {
            set f [expr {sqrt($lo * $hi)}]
            set w [expr {2 * $pi * $f}]
            set m [expr {$gm / sqrt(1 + ($w*$tau)**2) / sqrt($G**2 + ($w*$C)**2)}]
            if {$m > 1} { set lo $f } else { set hi $f }
        }
        set w [expr {2 * $pi * sqrt($lo * $hi)}]
        set known [expr {180 - (atan($w*$tau) + atan($w*$C/$G)) * 180 / $pi}]
        if {$rc != 0 || ![regexp -line "^pm_known_${mode}_deg = (\\S+)" $out -> got]} {
            result 0 "known_loop $mode" "measurement failed: $out"
        } else {
            result [expr {abs($got - $known) < 0.3}] "known_loop $mode" "$got, closed form [format %.2f $known]"
        }
    }
}
testlib::finish
