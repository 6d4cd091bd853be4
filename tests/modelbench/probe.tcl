#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# probe.tcl    One model-bench measurement on one case file
# ----------------------------------------------------------------------

set root [pwd]
source [file join $root benches model.tcl]
source [file join $root tests testlib.tcl]
lassign $argv kind path

proc show {name value} { puts "$name = $value" }

proc probe {kind path} {
    switch $kind {
        steps {
            set pulses {}
            set times {}; set vres {}; set vocm {}
            foreach w [testlib::data_rows $path] {
                switch [lindex $w 0] {
                    pulse { lappend pulses [lrange $w 1 end] }
                    point { lappend times [lindex $w 1]; lappend vres [lindex $w 2]; lappend vocm [lindex $w 3] }
                }
            }
            lassign [modelbench::step_list $pulses $times $vres $vocm] normal all
            show n_normal [llength $normal]
            show n_all [llength $all]
            set k 0
            foreach s $normal {
                foreach f {y d first y1} v $s { show step${k}_$f $v }
                incr k
            }
        }
        cm {
            lassign [modelbench::cm_line [testlib::data_rows $path]] cm0 s
            show cm0 $cm0
            show slope $s
        }
        ota {
            set vo_lo -0.70
            lassign [modelbench::ota_table [modelbench::read_text $path] 0.85 0.01 11] table worst
            show n_points [llength $table]
            show vo_first [lindex $table 0 0]
            show vo_last [lindex $table end 0]
            show vi_first [lindex $table 0 1]
            show vi_last [lindex $table end 1]
            show cm_dev_mv [expr {1000 * $worst}]
        }
        noise {
            show rms_uv [expr {1e6 * [modelbench::noise_rms $path 1e3 10e9]}]
        }
        slow {
            lassign [modelbench::slowest [testlib::data_rows $path]] slew tau step
            show slew_ns [expr {1e9 * $slew}]
            show tau_ns [expr {1e9 * $tau}]
            show step_v $step
        }
        xw {
            set text [modelbench::read_text $path]
            show cx_xp_ff [expr {1e15 * [modelbench::x_wiring $text xp xn cfbp cstp]}]
            show cx_xn_ff [expr {1e15 * [modelbench::x_wiring $text xn xp cfbn cstn]}]
            show pair [llength [modelbench::input_pair $text]]
        }
        params {
            set values [dict create]
            set steps {}
            set ota {}
            foreach w [testlib::data_rows $path] {
                switch [lindex $w 0] {
                    step { lappend steps [lrange $w 1 end] }
                    ota { lappend ota [lrange $w 1 end] }
                    default { dict set values [lindex $w 0] [lindex $w 1] }
                }
            }
            set text [modelbench::param_text $values $steps $ota]
            set nkey 0; set nstep 0; set nota 0
            foreach line [split $text \n] {
                set w [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
                if {[llength $w] == 0} continue
                switch [lindex $w 0] {
                    step { foreach f {y d first y1} v [lrange $w 1 end] { show step${nstep}_$f $v }; incr nstep }
                    ota { foreach f {vo vi} v [lrange $w 1 end] { show ota${nota}_$f $v }; incr nota }
                    default {
                        if {[llength $w] != 2} { error "parameter line '$line'" }
                        incr nkey
                        show [lindex $w 0] [lindex $w 1]
                    }
                }
            }
            show lines_key $nkey
            show lines_step $nstep
            show lines_ota $nota
        }
        result {
            set mod [modelbench::model_result [modelbench::read_text $path]]
            foreach k {beta beta_m8 cal_err} { show $k [dict get $mod $k] }
        }
        default { error "unknown kind $kind" }
    }
}

if {[catch {probe $kind $path} msg]} {
    puts stderr $msg
    exit 1
}
