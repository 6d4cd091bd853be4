#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# probe.tcl    One plot-driver reader on one case
# ----------------------------------------------------------------------

set root [pwd]
source [file join $root runs plots.tcl]
lassign $argv kind path
set work [file join $root build tests plots]
file mkdir $work
set out [file join $work $kind.dat]
file delete $out

# data rows of a written file, comments left out
proc rows {path} {
    set fh [open $path r]
    set out {}
    while {[gets $fh line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        lappend out [regexp -all -inline {\S+} $line]
    }
    close $fh
    return $out
}

switch $kind {
    ota {
        puts "gmin = [plots::ota_gain $path $out]"
        set r [rows $out]
        puts "centre_first = [lindex $r 0 0]"
        puts "centre_last = [lindex $r 8 0]"
        puts "gain_last = [lindex $r end 1]"
    }
    spectrum {
        plots::spectrum $path $out
        set peak {}
        foreach r [rows $out] {
            if {$peak eq {} || [lindex $r 1] > [lindex $peak 1]} { set peak $r }
        }
        puts "peak_khz = [lindex $peak 0]"
        puts "peak_dbfs = [lindex $peak 1]"
    }
    loop {
        set title [plots::loop $path transfer $out]
        if {![regexp {phase margin (\S+) deg} $title -> pm]} { plots::fail "title '$title' has no margin" }
        set r [rows $out]
        puts "pm_deg = $pm"
        puts "mag_first_db = [lindex $r 0 1]"
        puts "phase_first = [lindex $r 0 2]"
        puts "phase_last = [lindex $r end 2]"
    }
    default { plots::fail "unknown kind '$kind'" }
}
