#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of conv_post.tcl
# ----------------------------------------------------------------------

set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases conv_post]
set post [file join $root benches conv_post.tcl]

foreach line [testlib::expect_lines [file join $cases expect.txt]] {
    set extra [lassign $line name want_exit want_err]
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
    # further figures, name=value
    foreach pair $extra {
        lassign [split $pair =] fname fwant
        if {![regexp "$fname = (\\S+)" $out -> fgot]} {
            result 0 "$name $fname" "not printed"
        } else {
            result [expr {abs($fgot - $fwant) < 1e-3}] "$name $fname" "$fgot, expected $fwant"
        }
    }
}
testlib::finish
