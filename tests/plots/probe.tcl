#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# probe.tcl    One plot-driver reader on one case
# ----------------------------------------------------------------------

set root [pwd]
source [file join $root runs plots.tcl]
source [file join $root tests testlib.tcl]
lassign $argv kind path
set work [file join $root build tests plots]
file mkdir $work
set out [file join $work $kind.dat]
file delete $out

switch $kind {
    ota {
        puts "gmin = [plots::ota_gain $path $out]"
        set r [testlib::data_rows $out]
        puts "centre_first = [lindex $r 0 0]"
        puts "centre_last = [lindex $r 8 0]"
        puts "gain_last = [lindex $r end 1]"
    }
    spectrum {
        plots::spectrum $path $out
        set peak {}
        foreach r [testlib::data_rows $out] {
            if {$peak eq {} || [lindex $r 1] > [lindex $peak 1]} { set peak $r }
        }
        puts "peak_khz = [lindex $peak 0]"
        puts "peak_dbfs = [lindex $peak 1]"
    }
    loop {
        set title [plots::loop $path transfer $out]
        if {![regexp {phase margin (\S+) deg} $title -> pm]} { plots::fail "title '$title' has no margin" }
        set r [testlib::data_rows $out]
        puts "pm_deg = $pm"
        puts "mag_first_db = [lindex $r 0 1]"
        puts "phase_first = [lindex $r 0 2]"
        puts "phase_last = [lindex $r end 2]"
    }
    default { plots::fail "unknown kind '$kind'" }
}
