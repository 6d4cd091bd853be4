#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# ctrl_flow.tcl    Controller through the stock flow: slack, routing
# ----------------------------------------------------------------------

namespace eval ctrlflow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable libdir sky130A/libs.ref/sky130_fd_sc_hd/lib
    variable libs   {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib}
    # the flow's reports that the figures come from, gathered flat into one folder
    variable reports {
        synth_stat.txt  reports synth_stat.txt
        route.json      logs    5_2_route.json
        route_drc.rpt   reports 5_route_drc.rpt
        final.json      logs    6_report.json
    }
    variable sta_figures {setup hold latency fall_out}
}

proc ctrlflow::fail {msg} {
    return -code error -errorcode CTRLFLOW "ctrl_flow: $msg"
}

# a plain decimal: Tcl's own test would take nan and inf
proc ctrlflow::is_number {value} {
    return [regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]
}

proc ctrlflow::read_file {path} {
    if {![file readable $path]} { fail "missing [file tail $path]" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# ----------------------------------------------------------------------
# Figures of a gathered folder
# ----------------------------------------------------------------------

# the number of a JSON key that appears once, or with last, the last of its values
proc ctrlflow::json_number {text key file {which once}} {
    set hits [regexp -all -inline "\"$key\":\\s*(\[^,\\s\}\]+)" $text]
    if {[llength $hits] == 0 || ($which eq "once" && [llength $hits] != 2)} {
        fail "$file: '$key' appears [expr {[llength $hits] / 2}] times, not once"
    }
    set value [lindex $hits end]
    if {![is_number $value]} { fail "$file: '$key' is '$value', not a number" }
    return $value
}

# setup, hold, latency and fall_out of one corner, each printed once by flow/sta.tcl
proc ctrlflow::sta_figures {text corner} {
    variable sta_figures
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+)_(slow|fast)_ns = (\S+)$} $line -> name c value]} continue
        if {$c ne $corner || $name ni $sta_figures} { fail "sta_$corner.txt: stray figure in '$line'" }
        if {[dict exists $found $name]} { fail "sta_$corner.txt: ${name}_${corner}_ns printed twice" }
        if {![is_number $value]} { fail "sta_$corner.txt: '$line' is not a number" }
        dict set found $name $value
    }
    foreach name $sta_figures {
        if {![dict exists $found $name]} { fail "sta_$corner.txt: no ${name}_${corner}_ns" }
    }
    return $found
}

proc ctrlflow::parse {dir} {
    set r [dict create]

    # cells after synthesis: the flat design's one count
    set stat [read_file [file join $dir synth_stat.txt]]
    set counts [regexp -all -line -inline {^\s*(\d+)\s+\S+\s+cells\s*$} $stat]
    if {[llength $counts] != 2} { fail "synth_stat.txt: [expr {[llength $counts] / 2}] cell counts, not one" }
    dict set r cells [lindex $counts 1]

    # detailed routing: the flow's count after its last pass (an antenna repair routes again), and one
    # marker a violation in the report of that pass
    set route [read_file [file join $dir route.json]]
    set drc [json_number $route detailedroute__route__drc_errors route.json last]
    if {![string is digit -strict $drc]} { fail "route.json: $drc violations is not a count" }
    set markers [regexp -all -line {^\s*violation type:} [read_file [file join $dir route_drc.rpt]]]
    if {$markers != $drc} { fail "route.json counts $drc violations, route_drc.rpt lists $markers" }
    dict set r route_violations $drc

    # the routed design
    set final [read_file [file join $dir final.json]]
    dict set r cells_routed [json_number $final finish__design__instance__count__stdcell final.json]
    dict set r area_um2     [json_number $final finish__design__instance__area__stdcell final.json]

    # each corner in its own session
    set worst {}
    foreach corner {slow fast} {
        set s [sta_figures [read_file [file join $dir sta_$corner.txt]] $corner]
        foreach name {setup hold latency fall_out} { dict set r ${name}_${corner}_ns [dict get $s $name] }
        lappend worst [dict get $s setup] [dict get $s hold]
    }
    dict set r worst_slack_ns [tcl::mathfunc::min {*}$worst]
    dict set r clock_latency_ns [tcl::mathfunc::max [dict get $r latency_slow_ns] [dict get $r latency_fast_ns]]
    return $r
}

# the figures as signoff reads them
proc ctrlflow::report {r} {
    set out {}
    foreach name {worst_slack_ns route_violations cells cells_routed area_um2 clock_latency_ns
                  setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns latency_slow_ns latency_fast_ns
                  fall_out_slow_ns fall_out_fast_ns} {
        lappend out "$name = [dict get $r $name]"
    }
    return [join $out \n]
}

# ----------------------------------------------------------------------
# Flow and timing
# ----------------------------------------------------------------------

proc ctrlflow::main {} {
    variable root
    variable libdir
    variable libs
    variable reports
    foreach tool {make openroad yosys klayout} {
        if {[auto_execok $tool] eq ""} { fail "$tool not found on PATH" }
    }
    foreach var {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($var)] || $::env($var) eq ""} { fail "$var is not set" }
    }
    if {![file readable [file join $::env(FLOW_HOME) Makefile]]} { fail "no flow under $::env(FLOW_HOME)" }
    set config [file join $root flow config.mk]
    set sdc    [file join $root flow selra_ctrl.sdc]
    foreach f [list $config $sdc {*}[lmap f {post_cts.tcl post_grt.tcl fastroute.tcl sta.tcl} {file join $root flow $f}]] {
        if {![file readable $f]} { fail "missing [file tail $f]" }
    }

    # a fresh work folder: the flow's make would keep a stale result
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne "" ?
                   [file join $::env(SIGNOFF_DIR) flow] : [file join $root build ctrl_flow]}]
    file delete -force $dir
    file mkdir $dir
    set ::env(SELRA_ROOT) $root
    set ::env(SELRA_SDC)  $sdc

    # the stock flow on one thread
    set t0 [clock seconds]
    set code [catch {exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$dir NUM_CORES=1 \
                         >& [file join $dir flow.log]}]
    set secs [expr {[clock seconds] - $t0}]
    if {$code} { fail "the flow failed after $secs s; see [file join $dir flow.log]" }
    set base [file join sky130hd selra_ctrl base]
    set results [file join $dir results $base]
    foreach f {6_final.odb 6_final.spef 6_final.gds} {
        if {![file exists [file join $results $f]]} { fail "the flow left no $f" }
    }

    # gather the reports and time each corner alone
    set out [file join $dir figures]
    file mkdir $out
    foreach {name kind file} $reports {
        set src [file join $dir $kind $base $file]
        if {![file exists $src]} { fail "the flow left no $file" }
        file copy -force $src [file join $out $name]
    }
    foreach {corner lib} $libs {
        set ::env(SELRA_CORNER) $corner
        set ::env(SELRA_LIB)    [file join $::env(PDK_ROOT) $libdir $lib]
        set ::env(SELRA_ODB)    [file join $results 6_final.odb]
        set ::env(SELRA_SPEF)   [file join $results 6_final.spef]
        set log [file join $out sta_$corner.txt]
        if {[catch {exec openroad -no_init -no_splash -threads 1 -exit [file join $root flow sta.tcl] >& $log}]} {
            fail "timing at the $corner corner failed; see $log"
        }
    }

    set r [parse $out]
    puts [format "note: the flow took %d s on one thread" $secs]
    puts [report $r]
}

if {[info exists ::argv0] && [file tail $::argv0] eq [file tail [info script]]} {
    if {[lindex $::argv 0] eq "-parse"} {
        # the figures of a gathered folder
        set code [catch {puts [ctrlflow::report [ctrlflow::parse [lindex $::argv 1]]]} msg]
    } else {
        set code [catch {ctrlflow::main} msg]
    }
    if {$code} {
        puts stderr $msg
        exit 1
    }
}
