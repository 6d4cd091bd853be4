#!/usr/bin/env tclsh
# tests/post/run.tcl: known-answer tests of the conv bench's measurement (benches/conv_post.tcl).
# Each case in tests/cases/conv_post/ (written by make_cases.tcl) is run through the measurement as the bench
# runs it, and its exit code and err_lsb are compared with expect.txt. Run from the project root.
# Ends with "N passed, M failed"; exits 1 if any case failed or could not run.

set root [pwd]
set cases [file join $root tests cases conv_post]
set post [file join $root benches conv_post.tcl]
set tclsh [info nameofexecutable]
set passed 0
set failed 0

proc result {ok name msg} {
    global passed failed
    if {$ok} { incr passed; puts "PASS $name $msg" } else { incr failed; puts "FAIL $name $msg" }
}

if {![file readable [file join $cases expect.txt]]} {
    puts "FAIL expect.txt missing"
    puts "0 passed, 1 failed"
    exit 1
}
set fh [open [file join $cases expect.txt] r]
while {[gets $fh line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    lassign $line name want_exit want_err
    set path [file join $cases $name.txt]
    if {$name eq "missing"} { set path [file join $cases no_such_file.txt] }
    set code [catch {exec $tclsh $post $path 2>@1} out opts]
    set rc 0
    if {$code} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { set rc -1 }
    }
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
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
