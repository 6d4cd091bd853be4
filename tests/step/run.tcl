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
        if {$fig eq "exit"} {
            # a refused record prints no figure at all
            set clean [expr {![regexp -line {^\w+ = } $out]}]
            result [expr {$rc == $val && $clean}] "$c exit" "exit $rc, expected $val with no figure"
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
}
testlib::finish
