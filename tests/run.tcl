#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    The project's own tests, every suite in turn
# ----------------------------------------------------------------------

set tclsh [info nameofexecutable]
set suites {tests/rtl/run.tcl tests/post/run.tcl tests/loop/run.tcl tests/step/run.tcl tests/clk/run.tcl
            tests/pairs/run.tcl tests/numerics/run.tcl tests/model_meas/run.tcl
            tests/model/run.tcl tests/modelbench/run.tcl tests/ctrl_tb/run.tcl tests/plots/run.tcl
            tests/ctrl_flow/run.tcl}
set passed 0
set failed 0
foreach s $suites {
    puts "== $s"
    if {![file readable $s]} {
        puts "FAIL suite $s is missing"
        incr failed
        continue
    }
    set code [catch {exec $tclsh $s 2>@1} out]
    puts $out
    # a suite that prints no count, or fails with none, counts as a failure
    if {[regexp -line {^(\d+) passed, (\d+) failed$} $out -> p f]} {
        incr passed $p
        incr failed $f
        if {$code && $f == 0} {
            puts "FAIL suite $s exited non-zero with no failed case"
            incr failed
        }
    } else {
        puts "FAIL suite $s printed no count"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
