#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of model_meas.tcl
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases model_meas]
set meas [file join $root benches model_meas.tcl]

# ----------------------------------------------------------------------
# Expected answers
# ----------------------------------------------------------------------

lassign [testlib::read_expect [file join $cases expect.txt]] order expect

# ----------------------------------------------------------------------
# Each case through the measurement
# ----------------------------------------------------------------------

foreach c $order {
    set rows [dict get $expect $c]
    set mode [lindex $rows 0 0]
    lassign [testlib::run_tcl $meas $mode [file join $cases $c.txt]] rc out
    foreach item $rows {
        lassign $item m fig val tol
        if {$fig eq "exit"} {
            # a refused record prints its reason and no figure
            set clean [expr {![regexp -line {^\w+ = } $out] && [regexp {model_meas: } $out]}]
            result [expr {$rc == $val && $clean}] "$c exit" "exit $rc, expected $val with no figure: $out"
            continue
        }
        if {$rc != 0} {
            result 0 "$c $fig" "measurement failed: $out"
            continue
        }
        if {![regexp -line "^$fig = (\\S+)$" $out -> got]} {
            result 0 "$c $fig" "not printed"
            continue
        }
        result [expr {abs($got - $val) <= $tol}] "$c $fig" "$got, known $val +- $tol"
    }

    # every line of a measured record is a figure or a note
    if {$rc == 0} {
        set stray {}
        foreach line [split [string trimright $out \n] \n] {
            if {![regexp {^\w+ = [-+0-9.eE]+$} $line] && ![string match "note: *" $line]} { lappend stray $line }
        }
        result [expr {[llength $stray] == 0}] "$c lines" "figures and notes only [join $stray {; }]"
    }
}
testlib::finish
