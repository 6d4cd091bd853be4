#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of the plot driver's readers
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases plots]
set probe [file join $root tests plots probe.tcl]

# inputs of other suites' cases, and the ones that must be missing
set inputs [dict create \
    spectrum_ideal   [file join $root tests cases model_meas sine_ideal.txt] \
    spectrum_garbled [file join $root tests cases model_meas sine_garbled.txt] \
    loop_case_a      [file join $root tests cases loop_pm case_a] \
    loop_missing     $cases \
    ota_missing      [file join $cases no_such_file.txt]]

lassign [testlib::read_expect [file join $cases expect.txt]] order expect

foreach c $order {
    set kind [lindex [split $c _] 0]
    set path [expr {[dict exists $inputs $c] ? [dict get $inputs $c] : [file join $cases $c.txt]}]
    lassign [testlib::run_tcl $probe $kind $path] rc out
    foreach item [dict get $expect $c] {
        lassign $item fig val tol
        testlib::check_item $c $fig $val $tol $rc $out {(plots|model_meas|loop_pm): }
    }
}
testlib::finish
