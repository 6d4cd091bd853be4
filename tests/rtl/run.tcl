#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# run.tcl    The controller's Icarus tests, each tb_*.sv one test
# ----------------------------------------------------------------------

set root  [file normalize [file join [file dirname [info script]] .. ..]]
set tdir  [file join $root tests rtl]
set build [file join $root build rtl_tests]
set limit_s 600
set selftest 0

# arguments [-selftest] [test ...]. -selftest runs the runner's own cases in tests/cases/rtl, 5 s each:
# every tb_good_* must pass and every tb_bad_* fail, and "passed" counts the cases judged as expected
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

# ----------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------

# sources named in a test's first lines: // extra-sources: <paths from the project root>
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

# A test passes only when it builds, vvp exits with 0 within the limit, and its output holds the line
# "PASS <test>" and no line starting with FAIL; a missing tool or file, a crash or a time-out fails it.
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
