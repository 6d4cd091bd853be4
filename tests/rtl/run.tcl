#!/usr/bin/env tclsh
# Runs the controller's Icarus tests: every tests/rtl/tb_*.sv is one test.
#
# Each test is compiled with `iverilog -g2012 -Wall` from rtl/*.sv, the support files of tests/rtl
# (the .sv files not named tb_*) and the files its first lines name in a comment
# "// extra-sources: <paths from the project root>", then run with vvp in its own folder under
# build/rtl_tests/<test>/ (its log is <test>.log there). A test passes only when it builds, vvp
# exits with 0 within the time limit, its output has the line "PASS <test>" and no line starting
# with "FAIL". Anything else (a missing tool or file, a build error, a crash, a time-out, a missing
# PASS line) fails it. The last line printed is "N passed, M failed"; the exit status is 1 when a
# test failed or when no test was found.
#
# Usage, from the project root: tclsh tests/rtl/run.tcl [test ...]
#
# tclsh tests/rtl/run.tcl -selftest runs the runner's own cases in tests/cases/rtl/ instead, with a
# 5 s limit: each tb_good_* must pass and each tb_bad_* (no PASS line, a FAIL line, a build error, a
# missing source, a hang, a $fatal) must fail; there "passed" counts the cases judged as expected.

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set tdir  [file join $root tests rtl]
set build [file join $root build rtl_tests]
set limit_s 600
set selftest 0
if {[lindex $argv 0] eq "-selftest"} {
    set selftest 1
    set argv [lrange $argv 1 end]
    set argc [llength $argv]
    set build [file join $root build rtl_runner_selftest]
    set limit_s 5
}

proc fail_all {msg} {
    puts "run.tcl: $msg"
    puts "0 passed, 1 failed"
    exit 1
}

foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} { fail_all "$tool not found on PATH" }
}

set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
if {[llength $rtl] == 0} { fail_all "no rtl/*.sv" }

set support {}
foreach f [lsort [glob -nocomplain -directory $tdir *.sv]] {
    if {![string match tb_* [file tail $f]]} { lappend support $f }
}

set cdir [expr {$selftest ? [file join $root tests cases rtl] : $tdir}]
if {$argc > 0} {
    set tests {}
    foreach a $argv { lappend tests [file join $cdir [file rootname [file tail $a]].sv] }
} else {
    set tests [lsort [glob -nocomplain -directory $cdir tb_*.sv]]
}
if {[llength $tests] == 0} { fail_all "no tests in $tdir" }

# Extra sources named in the first lines of a test.
proc extra_sources {root tb} {
    set fh [open $tb r]
    set text [read $fh 2000]
    close $fh
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^//\s*extra-sources:\s*(.*)$} $line -> files]} {
            foreach f $files { lappend out [file join $root $f] }
        }
    }
    return $out
}

set passed 0
set failed 0
set results {}
file mkdir $build

foreach tb $tests {
    set name [file rootname [file tail $tb]]
    set dir [file join $build $name]
    file delete -force $dir
    file mkdir $dir
    set log [file join $dir $name.log]
    set vvp [file join $dir $name.vvp]
    set verdict FAIL
    set why ""

    if {![file exists $tb]} {
        set why "no such test"
    } else {
        set srcs [concat $rtl $support [extra_sources $root $tb] [list $tb]]
        set missing {}
        foreach f $srcs { if {![file exists $f]} { lappend missing $f } }
        if {[llength $missing] > 0} {
            set why "missing source [join $missing {, }]"
        } elseif {[catch {exec iverilog -g2012 -Wall -I $tdir -s $name -o $vvp {*}$srcs 2>@1} out]} {
            set why "build failed"
            set fh [open $log w]; puts $fh $out; close $fh
        } else {
            set build_out $out
            set here [pwd]
            cd $dir
            set rc [catch {exec timeout $limit_s vvp -n $vvp << "" 2>@1} out opts]
            cd $here
            set fh [open $log w]; puts $fh $build_out; puts $fh $out; close $fh
            set code 0
            if {$rc} {
                set ec [dict get $opts -errorcode]
                if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { set code -1 }
            }
            set lines [split $out \n]
            set has_pass [expr {[lsearch -exact $lines "PASS $name"] >= 0}]
            set has_fail [expr {[llength [lsearch -all -regexp $lines {^FAIL}]] > 0}]
            if {$code == 124} {
                set why "timed out after $limit_s s"
            } elseif {$code != 0} {
                set why "vvp exit status $code"
            } elseif {$has_fail} {
                set why "failed checks"
            } elseif {!$has_pass} {
                set why "no PASS $name line"
            } else {
                set verdict PASS
            }
            # show the figures and the failed checks
            foreach l $lines {
                if {$l ne "" && ![string match "PASS *" $l] && ![regexp {^\S+: \$finish called} $l]} {
                    puts "  $name | $l"
                }
            }
        }
    }
    set logrel [file join [file tail [file dirname $build]] [file tail $build] $name $name.log]
    if {$selftest} {
        set want [expr {[string match tb_good_* $name] ? "PASS" : "FAIL"}]
        if {$verdict eq $want} {
            incr passed
            set note [expr {$why eq "" ? "" : ": $why"}]
            puts "PASS $name (judged $verdict as expected$note)"
        } else {
            incr failed
            puts "FAIL $name (judged $verdict, expected $want; log $logrel)"
        }
    } elseif {$verdict eq "PASS"} {
        incr passed
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name ($why; log $logrel)"
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
