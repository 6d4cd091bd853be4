#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of the ctrl_tb log parser
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases ctrl_tb]
set bench [file join $root benches ctrl_tb.tcl]

lassign [testlib::read_expect [file join $cases expect.txt]] order expect

# a missing log is a case too: it must be refused
foreach c $order {
    lassign [testlib::run_tcl $bench -parse [file join $cases $c.txt]] rc out
    foreach item [dict get $expect $c] {
        lassign $item fig val tol reason
        if {$fig eq "failed_notes"} {
            set n [llength [regexp -all -line -inline {^note: FAIL \S.*$} $out]]
            result [expr {$rc == 0 && $n == $val}] "$c $fig" "$n failed checks named, expected $val"
            continue
        }
        testlib::check_item $c $fig $val $tol $rc $out $reason
    }
}
testlib::finish
