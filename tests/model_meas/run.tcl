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
        testlib::check_item $c $fig $val $tol $rc $out {model_meas: }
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
