#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# ctrl_tb.tcl    Controller bench in Icarus: build, run, figures
# ----------------------------------------------------------------------

namespace eval ctrltb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {benches/ctrl_tb.sv benches/ctrl_tb_unit.sv benches/ctrl_tb_phases.sv}
    variable model   model/selra_afe.sv
    variable params  model/params_tt.txt
    variable figures {checks failures unknown_outputs}
}

proc ctrltb::fail {msg} {
    return -code error -errorcode CTRLTB "ctrl_tb: $msg"
}

# ----------------------------------------------------------------------
# Log of the bench
# ----------------------------------------------------------------------

# The bench's print-out, every line accounted for: check lines, notes and the three figures once each.
# Returns a dict of the figures and failed, the names of the failed checks. A line of any other form, a
# figure missing, repeated or not a count, or a count that disagrees with the check lines fails.
proc ctrltb::parse {text} {
    variable figures
    set found [dict create]
    set n_pass 0
    set failed {}
    set no 0
    foreach line [split $text \n] {
        incr no
        if {[string trim $line] eq ""} continue
        if {[regexp {^check (PASS|FAIL) (\S.*)$} $line -> verdict what]} {
            if {$verdict eq "PASS"} { incr n_pass } else { lappend failed $what }
            continue
        }
        if {[regexp {^note \S} $line]} continue
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name in $figures} {
            if {[dict exists $found $name]} { fail "line $no: $name printed twice" }
            if {![string is digit -strict $value]} { fail "line $no: $name = $value is not a count" }
            dict set found $name [scan $value %d]
            continue
        }
        fail "line $no unparsed: '$line'"
    }
    foreach name $figures {
        if {![dict exists $found $name]} { fail "no line '$name = N'" }
    }
    set n_check [expr {$n_pass + [llength $failed]}]
    if {$n_check == 0} { fail "no check ran" }
    if {[dict get $found checks] != $n_check} {
        fail "checks = [dict get $found checks], but $n_check check lines"
    }
    if {[dict get $found failures] != [llength $failed]} {
        fail "failures = [dict get $found failures], but [llength $failed] failed check lines"
    }
    dict set found failed $failed
    return $found
}

# the figures as signoff reads them, failed checks as notes first
proc ctrltb::report {result} {
    set out {}
    foreach what [dict get $result failed] { lappend out "note: FAIL $what" }
    foreach name {checks failures unknown_outputs} { lappend out "$name = [dict get $result $name]" }
    return [join $out \n]
}

# ----------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------

proc ctrltb::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc ctrltb::main {} {
    variable root
    variable benches
    variable model
    variable params
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ?
                   $::env(SIGNOFF_DIR) : [file join $root build ctrl_tb]}]
    file mkdir $dir

    set rtl [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $rtl] == 0} { fail "no rtl/*.sv" }
    set srcs {}
    foreach f [concat $benches [list $model]] {
        set path [file join $root $f]
        if {![file readable $path]} { fail "missing $f" }
        lappend srcs $path
    }
    set par [file join $root $params]
    if {![file readable $par]} { fail "missing $params" }

    # build
    set vvp [file join $dir ctrl_tb.vvp]
    file delete -force $vvp
    if {[catch {exec iverilog -g2012 -Wall -o $vvp -s ctrl_tb {*}$srcs {*}$rtl 2>@1} out]} {
        write_text [file join $dir ctrl_tb_build.log] $out
        fail "the build failed; see ctrl_tb_build.log"
    }
    write_text [file join $dir ctrl_tb_build.log] $out

    # run
    set t0 [clock milliseconds]
    set code [catch {exec vvp -n $vvp +params=$par 2>@1} out]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    write_text [file join $dir ctrl_tb.log] "$out\n"
    if {$code} { fail "vvp ended with an error; see ctrl_tb.log" }
    set result [parse $out]
    puts [format "note: the bench ran %d checks in %.1f s of Icarus" [dict get $result checks] $secs]
    puts [report $result]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[lindex $::argv 0] eq "-parse"} {
        # the figures of a saved log
        set code [catch {
            set path [lindex $::argv 1]
            if {![file readable $path]} { ctrltb::fail "missing $path" }
            set fh [open $path r]
            set text [read $fh]
            close $fh
            puts [ctrltb::report [ctrltb::parse $text]]
        } msg]
    } else {
        set code [catch {ctrltb::main} msg]
    }
    if {$code} {
        puts stderr $msg
        exit 1
    }
}
