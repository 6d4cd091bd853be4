#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of the numerics comparison
# ----------------------------------------------------------------------

set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases numerics]
set script [file join $root runs numerics.tcl]

foreach line [testlib::expect_lines [file join $cases expect.txt]] {
    lassign $line ref cand want_exit want_within want_dv want_db
    set name "$ref/$cand"
    lassign [testlib::run_tcl $script compare [file join $cases $ref.txt] [file join $cases $cand.txt]] rc out
    if {$rc != $want_exit} {
        result 0 $name "exit $rc, expected $want_exit: $out"
        continue
    }
    if {$want_exit != 0} {
        # a record that can't be read gives no verdict
        result [expr {![regexp {within =} $out]}] $name "fails as expected"
        continue
    }
    if {![regexp {within = (\d)} $out -> within]} {
        result 0 $name "no verdict printed: $out"
        continue
    }
    result [expr {$within == $want_within}] "$name within" "$within, expected $want_within"
    if {$want_dv ne "-"} {
        regexp {value_diff = (\S+)} $out -> dv
        result [expr {$dv == $want_dv}] "$name value_diff" "$dv, expected $want_dv"
    }
    if {$want_db ne "-"} {
        regexp {beta_diff = (\S+)} $out -> db
        result [expr {abs($db - $want_db) < 2e-6}] "$name beta_diff" "$db, expected $want_db"
    }
}
testlib::finish
