#!/usr/bin/env tclsh
# tests/run.tcl: the project's own tests, every suite in turn; the README's test command (make test) runs it.
# Suites: tests/rtl/run.tcl (the controller in Icarus), tests/post/run.tcl (the conv measurement),
# tests/loop/run.tcl (the loop-margin measurement).
# Each suite ends with "N passed, M failed"; this adds them up, prints the total in the same form, and
# exits 1 if any case failed or a suite could not run (a suite that prints no count counts as one failure).

set tclsh [info nameofexecutable]
set suites {tests/rtl/run.tcl tests/post/run.tcl tests/loop/run.tcl}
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
