#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of the clk_timing measurement
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases clk_timing]
set bench [file join $root benches clk_timing.sp]
set work [file join $root build tests clk]

# ----------------------------------------------------------------------
# The bench's own control block
# ----------------------------------------------------------------------

# each case deck is the synthetic waveforms plus the measurement exactly
# as the bench holds it, from .control to .endc
if {![file readable $bench]} {
    result 0 clk_timing.sp "missing"
    testlib::finish
}
set fh [open $bench r]
set text [read $fh]
close $fh
if {![regexp {(?w)^\.control$.*?^\.endc$} $text control]} {
    result 0 clk_timing.sp "no .control block"
    testlib::finish
}

# ----------------------------------------------------------------------
# Expected answers
# ----------------------------------------------------------------------

lassign [testlib::read_expect [file join $cases expect.txt]] order expect

# ----------------------------------------------------------------------
# Each case through ngspice
# ----------------------------------------------------------------------

file delete -force $work
file mkdir $work
foreach c $order {
    set src [file join $cases $c.sp]
    if {![file readable $src]} {
        result 0 $c "case deck missing"
        continue
    }
    set fh [open $src r]
    set body [read $fh]
    close $fh
    set deck [file join $work $c.sp]
    set fh [open $deck w]
    puts $fh "$body\n$control\n.end"
    close $fh
    # ngspice's exit status carries warnings too: the case is judged by its printed lines
    catch {exec sh -c "cd '$work' && ngspice -b '$deck'" 2>@1} out
    set errors [regexp -all -line {^Error} $out]
    set figures [regexp -all -line {^\w+_ns = } $out]
    foreach item [dict get $expect $c] {
        lassign $item fig val tol
        if {$fig eq "fail"} {
            # a refused run names its error and prints no figure at all
            result [expr {$errors > 0 && $figures == 0}] "$c fail" "$errors error lines, $figures figures"
            continue
        }
        if {![regexp -line "^$fig = (\\S+)$" $out -> got] || ![string is double -strict $got]} {
            result 0 "$c $fig" "not printed"
            continue
        }
        result [expr {$errors == 0 && abs($got - $val) <= $tol}] "$c $fig" "$got, known $val +- $tol"
    }
}
testlib::finish
