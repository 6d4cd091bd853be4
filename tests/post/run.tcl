#!/usr/bin/env tclsh
# tests/post/run.tcl: known-answer tests of the conv bench's measurement (benches/conv_post.tcl).
# Each case in tests/cases/conv_post/ (written by make_cases.tcl) is run through the measurement as the bench
# runs it, and its exit code and err_lsb are compared with expect.txt. Run from the project root.
# Ends with "N passed, M failed"; exits 1 if any case failed or could not run.

set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases conv_post]
set post [file join $root benches conv_post.tcl]

if {![file readable [file join $cases expect.txt]]} {
    result 0 expect.txt missing
    testlib::finish
}
set fh [open [file join $cases expect.txt] r]
while {[gets $fh line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    lassign $line name want_exit want_err
    set path [file join $cases $name.txt]
    if {$name eq "missing"} { set path [file join $cases no_such_file.txt] }
    lassign [testlib::run_tcl $post $path] rc out
    if {$rc != $want_exit} {
        result 0 $name "exit $rc, expected $want_exit: $out"
        continue
    }
    if {$want_exit != 0} {
        # a failed measurement prints no figure at all
        result [expr {![regexp {err_lsb =} $out]}] $name "fails as expected"
        continue
    }
    if {![regexp {err_lsb = ([0-9.eE+-]+)} $out -> got]} {
        result 0 $name "no err_lsb printed: $out"
        continue
    }
    if {$want_err eq "-"} {
        result 1 $name "passes, err_lsb $got"
    } else {
        result [expr {abs($got - $want_err) < 1e-3}] $name "err_lsb $got, expected $want_err"
    }
}
close $fh
testlib::finish
