#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of the model bench's measurements
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases model_bench]
set probe [file join $root tests modelbench probe.tcl]

lassign [testlib::read_expect [file join $cases expect.txt]] order expect

foreach c $order {
    set kind [lindex [split $c _] 0]
    set files [glob -nocomplain -directory $cases $c.*]
    # a missing input is a case too: it must be refused
    set path [expr {[llength $files] == 1 ? [lindex $files 0] : [file join $cases $c.txt]}]
    lassign [testlib::run_tcl $probe $kind $path] rc out
    foreach item [dict get $expect $c] {
        lassign $item fig val tol
        testlib::check_item $c $fig $val $tol $rc $out
    }
}
testlib::finish
