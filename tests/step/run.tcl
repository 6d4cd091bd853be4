#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of the mdac_step measurement
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases step_post]
set post [file join $root benches step_post.tcl]

# ----------------------------------------------------------------------
# Expected answers
# ----------------------------------------------------------------------

lassign [testlib::read_expect [file join $cases expect.txt]] order expect

# ----------------------------------------------------------------------
# Each case through the measurement
# ----------------------------------------------------------------------

foreach c $order {
    lassign [testlib::run_tcl $post [file join $cases $c]] rc out
    foreach item [dict get $expect $c] {
        lassign $item fig val tol
        testlib::check_item $c $fig $val $tol $rc $out
    }
}
testlib::finish
