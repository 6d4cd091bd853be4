#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    Known-answer tests of ctrl_flow's figures
# ----------------------------------------------------------------------

# run from the project root, as tests/run.tcl does
set root [pwd]
source [file join $root tests testlib.tcl]
namespace import testlib::result
set cases [file join $root tests cases ctrl_flow]
set bench [file join $root benches ctrl_flow.tcl]
set work  [file join $root build tests ctrl_flow]

# a copy of base/ with the case's edits
proc make_case {cases work name edits} {
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $work
    file copy [file join $cases base] $dir
    foreach edit $edits {
        lassign $edit file from to
        set path [file join $dir $file]
        if {$from eq "DELETE"} {
            file delete $path
            continue
        }
        set fh [open $path r]
        set text [read $fh]
        close $fh
        set to [subst -nocommands -novariables $to]
        if {$from eq "APPEND"} {
            append text $to
        } elseif {[string first $from $text] < 0} {
            return -code error "case $name: '$from' is not in $file"
        } else {
            set text [string map [list $from $to] $text]
        }
        set fh [open $path w]
        puts -nonewline $fh $text
        close $fh
    }
    return $dir
}

foreach line [testlib::expect_lines [file join $cases cases.txt]] {
    lassign $line name edits wants
    if {[catch {make_case $cases $work $name $edits} dir]} {
        result 0 $name $dir
        continue
    }
    lassign [testlib::run_tcl $bench -parse $dir] rc out
    foreach want $wants {
        lassign $want fig val tol
        if {$fig eq "exit"} {
            testlib::check_item $name exit $val 0 $rc $out $tol
        } else {
            testlib::check_item $name $fig $val $tol $rc $out
        }
    }
}

# a folder that is not there
lassign [testlib::run_tcl $bench -parse [file join $work no_such_folder]] rc out
testlib::check_item no_folder exit 1 0 $rc $out "missing synth_stat.txt"
testlib::finish
